# BITTLE

BITTLE is a 16-word by 16-bit static RAM macro for the L1 caches of processor
tiles, built on SKY130 from `nfet_01v8` and `pfet_01v8` only, for 1.62 to
1.98 V and -40 to 85 C. Its cell is a read-decoupled 10T: a 6T core whose
access devices answer only to the write wordline, and two read stacks that
discharge BL or BLB without touching the storage nodes. The core's
pull-downs and the read stacks return to a virtual ground VSSV, one net
along each row. In standby a tail NMOS per row and tile is off and VSSV
floats up, which gives the access and read devices a negative gate-source
voltage and the cell's NMOS body bias. A diode-connected clamp beside every
tail bounds VSSV. A static CMOS XOR of the row's read and write wordlines
turns the tails on for any access. The 4 x 4 tile of cells with its four
row tails and clamps is drawn in Magic (`layout/bittle_tile.tcl`), and
every whole-macro testbench simulates its extraction in all 16 positions. The cell follows A. S. Yadav and
S. Nakhte, "Optimized High Performance 10T SRAM Cell Characterization",
section 2.4. None of that paper's figures is used here.

```
              A[3:0] CEN WEN                     D[15:0]
                 |     |                            |
          +------v-----v------+              +------v------------------+
  CLK --->| input latches     |    CLK ----->| data latches (16)       |
          | timing: T1, T2    |--PCHB,WDE--->| precharge, write driver |
          +--+---------+------+--SAE-------->| sense latch, out latch  |---> Q[15:0]
             | RDEN    | WLEN                +----------^--------------+
          +--v---------v------+   RWL, WWL   +----------+--------------+
          | 4-to-16 decoder   |------------->| 16 x 16 10T cells       |
          | row drivers, XOR  |---- XWL ---->| 4 x 4 tiles, one tail   |
          +-------------------+              | and clamp a row a tile  |
                                             +-------------------------+
```

## Results

The figures below come from `signoff run --only spec` of
signoff/bittle.toml on a fresh clone of commit ee2f0ca (2026-12-27, eight
cores, five workers), the rows that CI runs, except where a row says
otherwise; the tile's DRC, LVS and extraction come from the clean-clone CI
run of commit 37bfec1, whose tile is unchanged since. The whole-macro testbenches simulate the extracted tile
in all 16 positions of the array, so the far rows of the critical column
are extracted too, with the periphery on its schematic. The cell
testbenches (hold SNM, write margin) simulate the schematic cell and tail,
whose junction areas come from the drawing. Mismatch rows give mean minus
3 sigma of 40 seeds.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Pattern written, held 1 us with tails off, read back | 0 bit errors | 0 | every corner | extracted tile |
| Clock-to-Q read access | at most 4.0 ns | 2.188 ns | ss, 1.62 V, -40 C | extracted tile |
| Read access, stretch | at most 3.0 ns | 2.188 ns | ss, 1.62 V, -40 C | extracted tile |
| Hold SNM, tail off, 1.62 V, 85 C | at least 150 mV | 491.7 mV | sf | schematic cell, 40 seeds |
| Write margin, wordline sweep, 1.62 V | at least 120 mV | 640.4 mV | fs, 85 C | schematic cell, 40 seeds |
| Hold leakage per bit (VDDA), ff, 1.98 V, 85 C | at most 3.0 nA | 0.0222 nA | ff | extracted tile |
| Hold leakage per bit, stretch | at most 1.5 nA | 0.0222 nA | ff | extracted tile |
| Leakage below tails held on, tt, 85 C | at least 25 % | 54.9 % | tt | extracted tile |
| Energy per 16-bit read, tt, 1.8 V, D held | at most 6.0 pJ | 5.943 pJ | tt | extracted tile |
| Model's read access against the transistors | at most 10 % | 1.65 % | fs | model against the extracted tile |
| March C- controller against the model: wrong verdicts | 0 | 0 | logic, no corner | RTL against the model |
| Controller reset test: unknown outputs | 0 | 0 | logic, no corner | RTL in Icarus |
| Controller, worst setup slack over slow and fast, 5 % derate | at least 0 ns | 0.086 ns | ss, -40 C, 1.60 V library | routed, stock flow |
| Controller, worst hold slack over slow and fast, 5 % derate | at least 0 ns | 0.105 ns | ss, -40 C, 1.60 V library | routed, stock flow |
| Controller, routing and antenna violations | 0 | 0 | | routed, stock flow |

Read energy counts the charge drawn from VDD and VDDA and the charge that
the CLK pin draws from its buffer, over the worst read cycle. The pattern
testbench integrates with the gear method at `reltol=1e-4`, where the read
energy has converged; `make read-energy-convergence` holds it within 1 % of
the trapezoidal rule at the same tolerance. Read energy
is taken with D held through the read. A read whose D changes while CLK is
low draws more: with every D bit changing before each read, as the self-test
controller drives D, a read of the former amplifier drew 0.37 pJ more
(pattern testbench at its former tolerances), which would take a read
over the specification's 6.0 pJ limit; it was not run on this one. The read wordline ends just before SAE, so bit 0's
falling bitline stands between 1.15 and 1.22 V at SAE's rise over the
reads at tt. The amplifier's input pair then pulls both bitlines further
down through its gate capacitance until the precharge, the high one by
0.24 to 0.27 V and the falling one by 0.13 to 0.14 V, to 1.02 to 1.08 V.
That charge returns when the amplifier resets; a read's energy lies
mostly in the amplifiers' and output latches' own nodes and in the
periphery (design notes, Read energy at a converged integration).

The project holds these rows of its own.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Whole macro's standby current, VDD and VDDA, per bit, every Q high | at most 3.0 nA | 0.757 nA | fs, 1.62 V, 85 C |
| One-hot word at every address, read back | 0 bit errors | 0 | tt |
| Write margin, fs, 1.62 V, -40 C | at least 120 mV | 615.1 mV | fs, -40 C |
| Read, write and read back from settled standby | 0 bit errors | 0 | tt and ff, 85 C |
| Settled standby VSSV, fs, 1.62 V, 85 C | at most 450 mV | 33.4 mV | fs |
| Extracted tile written, held 1 us, read back (tile_pattern) | 0 bit errors | 0 | every corner |
| Read margin, bitline split at SAE less the amplifier's offset, 40 seeds | at least 20 mV | 211.0 mV | ss |
| Sense amplifier offset sigma after either decision, 40 seeds | at most 15 mV | 14.72 mV | ff |
| Sense amplifier memory, without mismatch | at most 5 mV | 1 mV | tt, ff, fs |
| Q's excursion on a decision 3 mV from the offset that leaves it unchanged | at most 50 % of the supply | 0.125 % | fs |
| Current from VDDA into VDD, one column, VDD at 0 V and 1.4 V | at most 1 nA | 0.00018 nA | ff, 1.98 V, 85 C |
| Model's split against the transistors' smallest | at most 15 % | 6.79 % | ff |
| Model's read margin, split less offset with both spreads | at least 20 mV | 243.9 mV | ss |

Per corner, from the same run:

| Corner | Access (ns) | Read energy (pJ) | Lowest bitline (mV) | Hold SNM (mV) | Write margin (mV) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 1.484 | 5.943 | -49.0 | 558.0 | 718.8 |
| ss, 1.62 V, -40 C | 2.188 | 4.496 | -37.9 | 570.4 | 668.4 |
| ff, 1.98 V, 85 C | 1.162 | 7.880 | -58.4 | 544.5 | 751.0 |
| sf, 1.62 V, -40 C | 1.967 | 4.515 | -45.7 | 491.7 | 787.9 |
| fs, 1.62 V, 85 C | 1.956 | 4.899 | -37.0 | 614.5 | 640.4 |

Hold SNM is taken at 1.62 V and 85 C at each corner's process, and write
margin at 1.62 V and the corner's temperature. Access runs from CLK at
50 % to a toggling Q at 50 %, each Q loaded by a kit inv_2 and 10 fF. The
lowest bitline is the deepest undershoot below ground over the pattern
run.

### Standby current

The macro in standby (CLK low, CEN high), from its settled operating
point, with the extracted tile. Leakage figures are taken with ngspice's
gmin lowered to 1e-15 S, because the default adds about 1.8 pA across
every reverse-biased junction.

| Corner | Temperature | VDDA (nA) | VDD (nA) | Total per bit (nA) | VSSV (mV) |
|---|---|---|---|---|---|
| tt, 1.80 V | 25 C | 0.0870 | 0.598 | 0.00268 | 108.0 |
| tt, 1.80 V | 85 C | 2.566 | 25.67 | 0.110 | 66.4 |
| ss, 1.62 V | 25 C | 0.0319 | 0.0846 | 0.000455 | 95.1 |
| ss, 1.62 V | 85 C | 1.541 | 3.808 | 0.0209 | 40.6 |
| ff, 1.98 V | 25 C | 0.256 | 7.547 | 0.0305 | 115.1 |
| ff, 1.98 V | 85 C | 5.626 | 187.1 | 0.753 | 93.6 |
| sf, 1.62 V | 25 C | 0.199 | 0.166 | 0.00143 | 81.2 |
| sf, 1.62 V | 85 C | 5.669 | 5.292 | 0.0428 | 84.2 |
| fs, 1.62 V | 25 C | 0.0228 | 9.866 | 0.0386 | 102.2 |
| fs, 1.62 V | 85 C | 1.418 | 192.3 | 0.757 | 33.4 |

The same array with its tails held on draws 5.69 nA from VDDA at tt, 85 C,
so the tails save 54.9 %. The worst total, 0.757 nA a bit at fs, 1.62 V,
85 C, holds the project's 3.0 nA row (macro_leak_85), and the rows
macro_leak_ff, macro_leak_25 and macro_leak_85 hold the same limit at ff
and at every corner. Where it is hot
most of VDD's current is the sense amplifiers' 32 output pull-ups, which
are off in standby at minimum length so that a read stays within 6.0 pJ:
a single one leaks 3.7 nA at ff, 1.98 V, 85 C and 4.7 nA at fs, 85 C,
against 187 and 192 nA for the whole of VDD there (design notes, Read
energy at a converged integration). Each row's VSSV
starts at or below ground after an access and relaxes to its standby level
with a time constant that the model gives (below): 27 us at ff, 149 us at
fs, 2.0 ms at tt and tens of milliseconds cold, so the hold figures apply
once that time has passed (design notes, Model). These figures hold with
CLK parked low, from the power-up state of the inputs and with every Q
high. VDD draws more with Q low, because the output latches' leakage
follows their state. The standby current after real accesses is larger and
not yet characterized (design review, E5).

### Read margin

The read-margin testbench reads a word and its inverse from settled
standby through the real timing, decoder and row drivers, with every
column's whole bitline of extracted tiles, and finds each sense
amplifier's offset in the same sample. Its margin is the bitline split at
SAE's rise less the offset, smallest over the 16 columns and both reads.
CI runs the row's 40 seeds at ss. With the StrongARM latch, `make
read-margin` (every corner) has not been run, so only ss is given here,
from the run of ee2f0ca named above (extracted tile).

| Corner | Split, mean and sigma (mV) | Offset sigma (mV) | Margin, mean and sigma (mV) | Mean minus 3 sigma (mV) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 316.1, 33.3 | 10.95 | 312.0, 33.7 | 211.0 |

The limit is 20 mV. No read failed. A sample costs about 170 s of CPU
and 3.3 GB.

### Tile

| Figure | Value |
|---|---|
| Cell | 7.95 x 2.11 um, 16.8 um2 |
| Tile pitch, 4 x 4 cells, four tails and clamps, taps | 37.2 x 11.44 um, 425.6 um2 |
| Tile bounding box, as signoff reports it | 37.4 x 11.49 um, 429.7 um2 |
| Area per bit in the tile | 26.9 um2 |
| Array of 16 tiles at the tile's pitch (estimate) | 148.8 x 45.8 um, 6,809 um2 |
| Extracted wiring of one tile | 158.3 fF |
| DRC (KLayout deck, Magic full rules), LVS | 0 and 0 errors, match |

The periphery is not drawn. Taken at the drawn tile's density of 3.39 um2
per um of gate width, its 1,876 um of gate width would need about
6,360 um2, so the macro is estimated at 13,200 um2 (51 um2 a bit) until the
periphery is drawn (datasheet, Area).

![hold and read butterflies](doc/butterfly.png)
![a read at tt](doc/read_cycle.png)
![a write at tt](doc/write_cycle.png)
![access over the corners](doc/access.png)
![standby current against temperature](doc/standby.png)
![the drawn tile](doc/tile_layout.png)

The plots are drawn by doc/plots.py from the run folders of the clean-clone
run named above: the butterflies of the seed with the lowest hold SNM at
sf, 1.62 V, 85 C (cell_snm), the read and write of word 0 from the pattern
testbench at tt, access from the pattern and model testbenches at every
corner, and the standby current from the standby runs at 25 and 85 C. The
tile's picture is drawn by doc/tile_layout.py from build/layout. The
datasheet (doc/datasheet.md) gathers every figure with its condition.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts an access; the high phase evaluates, the low phase precharges |
| CEN | input | chip enable, active low, sampled at the rising edge |
| WEN | input | write enable, active low, sampled at the rising edge |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD | supply | periphery |
| VDDA | supply | array: cell pull-ups, bitline precharge, equalize and write keepers |
| VSS | ground | common ground and substrate |

VDD and VDDA are at the same voltage in operation. VDDA carries only the
array's current, so hold leakage is read from that one supply. In SPICE the
top subcircuit is `bittle` (spice/bittle.spice) with the pins in the order
of the table and the buses written A0..A3, D0..D15, Q0..Q15.

## Operation

The input latches are transparent while CLK is low and hold A, D, CEN and
WEN while CLK is high. While CLK is low the bitlines are precharged and
equalized to VDDA, the sense amplifiers are reset and every wordline is low.
At a rising edge with CEN low, precharge is released. On a read the timing
block raises the read enable RDEN and the decoder raises RWL of the
addressed row; on a write it raises the write enable WLEN and the decoder
raises WWL. The row's XOR raises XWL to turn its four tails on. A chain of
long-channel inverters started by the clock ends RDEN at its tap T1, so
the read wordline falls and the bitlines stop well above ground, and fires
the sense enable SAE at tap T2, a short unit later. A write's WLEN ends at
T2 too. Each column's sense amplifier is a StrongARM latch whose input
pair is gated by BL and BLB. Its four nodes are reset to VDD while SAE is
low, SAE turns its tail on, and the latch resolves the split on the
bitlines. An inverter on each of its output nodes then pulls one side of a
cross-coupled output latch low, which drives Q and holds it until the next
read. The bitlines reach only the input pair's gates, so only gates cross
from the VDDA domain into VDD. A write pulls BL or BLB
of every column low through a stacked pull-down for the WLEN pulse while
cross-coupled PMOS keepers hold the other bitline at VDDA. CLK low or CEN high is standby, with every tail off. The
standby figures are taken with CLK low and CEN high. With CLK stopped
high the 22 input and data latches draw far more from VDD than with CLK low
(not characterized), so CLK should be parked low. Q is undefined after
power-up until the first read.

The macro has no feedback amplifier, bias network or reference, so it has no
stability or start-up figure.

### Timing

Every whole-macro testbench clocks the macro at a 10 ns period with CLK
high for 5 ns, and changes CEN, WEN, A and D 2.5 ns before the rising edge
of the cycle they belong to. These are the tested conditions. The input
latches close at the rising edge, but their setup and hold times have not
been characterized, so a user must keep to this table.

| Parameter | Value |
|---|---|
| Clock period | 10 ns |
| CLK high | 5 ns |
| Setup of CEN, WEN, A and D before CLK rises | 2.5 ns |
| Hold of CEN, WEN, A and D after CLK rises | until CLK falls |
| Access, CLK rising to Q | 2.188 ns at most over the corners (results) |
| Q held | until the access of the next read |

The model (model/bittle.sv) holds a user to the same setup and hold: an
input that moves inside them makes Q unknown, and the memory too on a
write.

## Model

model/bittle.sv is a real-number SystemVerilog model of the macro, module
`bittle` with the macro's pins and its storage as a packed array of words
(`mem`), so that a testbench can reach every bit. A read's access is T1
from CLK, plus the sense amplifier's delay at the split it is given, plus
the output stage. The split is the read current times the time from the
read wordline's arrival to T1, over the bitline capacitance. The read
check takes that split, its sigma from 28 copies of the read path with
mismatch, and the amplifier's offset mean and sigma from 40 copies, and Q
goes unknown where the split less the offset's mean magnitude less 3 times
the root sum of squares of the two sigmas falls below zero.
The standby current is the rows' and columns' leakage on VDDA plus the
periphery's on VDD, and each row's VSSV relaxes to its standby level after
an access with the time constant of its capacitance against its leakage.
Writes, CEN and WEN behave as described under Operation, and an input that
moves inside the tested setup or hold makes Q unknown, and the memory too on
a write.

The model testbench (benches/model.py) takes every parameter from block
runs at the corner (the timing chain with its real loads, the read
path's split with mismatch, the sense amplifier's offset with mismatch and
its delay against split, a cell's read current, the bitline's capacitance
with the extracted tile, and the standby currents),
simulates a short whole-macro read at that corner, runs the model in Icarus
with those parameters and prints the model's access against the
transistors'.

| Corner | Model (ns) | Transistors (ns) | Error (%) | Split, model and transistors (mV) | Split of the mismatch copies, mean and sigma (mV) | Model's margin (mV) | VSSV time constant |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 1.495 | 1.476 | 1.31 | 534, 507 | 587.8, 33.4 | 426.4 | 2.0 ms |
| ss, 1.62 V, -40 C | 2.204 | 2.195 | 0.41 | 371, 353 | 441.4, 40.4 | 243.9 | 25 ms |
| ff, 1.98 V, 85 C | 1.164 | 1.152 | 1.05 | 742, 695 | 778.2, 31.9 | 637.3 | 27 us |
| sf, 1.62 V, -40 C | 1.975 | 1.952 | 1.18 | 571, 542 | 681.7, 55.9 | 399.1 | 15 ms |
| fs, 1.62 V, 85 C | 1.973 | 1.941 | 1.65 | 331, 314 | 359.5, 25.4 | 245.9 | 149 us |

The transistors' access here is that of the model testbench's own short
read (a write and three reads, `reltol=1e-4`), not the pattern testbench's
worst read. The split is the bitline split at SAE's rise. The model's
split runs 5 to 7 % above the transistors' smallest (row model_split). The
model's margin is that split less the offset's mean magnitude (1.8 to 2.6
mV) less 3 times the root sum of squares of the copies' split sigma and
the offset's (10.0 to 11.9 mV over 40 copies). The copies' mean runs 5 to
19 % above the model's split and is not used (design notes, Model with
the StrongARM latch). The settling time to the hold figure is three time
constants.

## Self-test controller

rtl/bittle_bist.sv runs March C- ({w0}; up(r0,w1); up(r1,w0); down(r0,w1);
down(r1,w0); {r0}) over the 16 words, once with a solid background and once
with a checkerboard, on the macro's own clock. Every flop is clocked on the
falling edge of CLK, so CEN, WEN, A and D settle half a cycle ahead of the
rising edge at which the macro samples them and hold through its high
phase, and Q is captured at the falling edge of the read's own cycle. A run
takes 323 cycles, 320 of them accesses. The controller reports the first
failing address and the lowest failing bit of that word.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro's CLK |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through two flops |
| start | input | 1 | a rising edge starts a run while the controller is idle |
| done | output | 1 | high at the end of a run, held until the next start |
| fail | output | 1 | a read returned a wrong word; held with done |
| fail_address | output | 4 | the first failing address |
| fail_bit | output | 4 | the lowest failing bit of that word |
| cen, wen, a, d | output | 1, 1, 4, 16 | to the macro's CEN, WEN, A and D |
| q | input | 16 | from the macro's Q |

After reset every output is known, with cen and wen high. benches/bist.py
runs the controller against the model in Icarus, fault-free and with memory
faults forced on the model's storage one at a time (stuck-at 0 and 1,
transitions, idempotent coupling between words, two addresses mapped to one
word, coupling within a word), and counts wrong verdicts on the cases whose
detection March C- guarantees. Coupling within a word is outside those
guarantees, and an undetected case is printed as a listed miss. A second
Icarus testbench checks every output after reset.

benches/bist_flow.py takes the controller through the stock OpenROAD flow
on sky130hd (flow/bist), with the slow corner at ss, -40 C, 1.60 V and the
fast at ff, -40 C, 1.95 V, and a 5 % derate. It prints the worst setup and
hold slack over both corners from the routed design and the routing and
antenna violations. The SDC (flow/bist/constraint.sdc) states the budgets.

| Constraint | Value |
|---|---|
| Clock period, CLK | 10 ns, high for 5 ns |
| cen, wen, a, d to the macro | settled 2.5 ns before CLK rises, held until CLK falls |
| q from the macro | valid 4.0 ns after CLK rises (the access limit), held 1.0 ns past the next rising edge |
| start, rst_n, done, fail, fail_address, fail_bit | 3.0 ns of the period each side, for the tile's logic on the rising edge |

## Use

The checks need ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with its stock flow (ORFS, under `$FLOW_HOME`), the SKY130 kit
under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off tool,
which judges every figure against the specification's limits. Python 3 with numpy
runs the measurements, and pytest their tests.

| Command | What it does |
|---|---|
| `make` | the pattern testbench at tt, printing bit_errors, access_ns, read_energy_pj and bitline_min_mv |
| `make layout` | draws the tile in Magic into build/layout (bittle_tile.gds and the three cells) |
| `make test` | regeneration check, the measurement tests, the layout, then `signoff run` on every configuration in signoff/, and the pending list |
| `make read-margin` | the read-margin testbench with 40 seeds at every corner, outside CI, into build/read_margin |
| `make read-energy-convergence` | the pattern testbench at tt beside the same deck with the trapezoidal rule at the same `reltol`, outside CI, into build/read_energy_convergence; fails unless the read energies agree within 1 % |
| `python3 benches/bist.py` | the March C- controller against the model in Icarus, printing failures and unknown_outputs |
| `python3 benches/bist_flow.py` | the controller through the stock flow into build/bist_flow, printing setup_slack_ns, hold_slack_ns and violations |

`make test` gives signoff one worker a core, at most five, because a
whole-macro run takes about 3.3 GB and one core (`make test JOBS=N`
overrides it). In `signoff run --only spec` of commit ee2f0ca on eight
cores, with one more whole-macro run beside it, the rows of
signoff/bittle.toml took 60 minutes, and the spans of their runs sum to
about 300 CPU-minutes: the pattern testbench at five corners 177 (gear at
`reltol=1e-4`, about 35 a corner), the read-margin row's 40 samples 70,
the model testbench 15, standby 15 and the rest 23 (design notes, CI
budget). The planted faults run after the rows, the model's fault one
corner at a time at about 7 minutes a corner. On two cores the rows alone
would take about 150 minutes, over the 120 that CI allows there. `make
read-margin` takes about nine CPU-hours, and `make
read-energy-convergence` two whole-macro runs of 35 to 40 minutes side by side.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row not yet met and every part of the
macro not yet built, each with its reason.

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file; `generate_levels.py` writes the tile, array and top levels |
| benches/ | ngspice testbenches; `generate_stimulus.py` writes the whole-macro fixture, stimuli and schedules |
| measure/ | SNM, pattern and leakage measurements (measure/README.md) |
| layout/ | the Magic script that draws the tile |
| model/ | the real-number SystemVerilog model |
| rtl/ | the March C- controller |
| flow/ | the controller's configuration and constraints for the stock flow |
| signoff/ | the macro's and the tile's configurations, their locked limits and the pending list |
| tests/ | measurement tests, their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review, design notes, plots and the scripts that draw them |

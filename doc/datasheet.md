# BITTLE datasheet

BITTLE is a 16-word by 16-bit static RAM macro for the L1 caches of processor
tiles, built on SKY130 from `nfet_01v8` and `pfet_01v8` only. One row holds
one word, so every access reads or writes a whole row and no cell is ever
half-selected. The cell is a read-decoupled 10T. Its 6T core has access
devices that answer only to the write wordline WWL, and two read stacks
gated by the read wordline RWL discharge BL or BLB without touching the
storage nodes. The core's pull-downs and the read stacks of a row return to the
row's virtual ground VSSV. Each row has a tail NMOS and a diode-connected
clamp in every tile between VSSV and VSS. In standby the tails are off and
VSSV floats up, which gives the access and read devices a negative
gate-source voltage and the core's NMOS body bias. The clamp bounds VSSV
where the pull-ups leak most. An AOI22 per row, the XOR of RWL and WWL,
drives XWL and turns the row's four tails on for any access. The macro
operates from 1.62 to 1.98 V and from -40 to 85 C.

The figures below name their run. Most come from `signoff run --only spec`
of signoff/bittle.toml on a fresh clone of commit ee2f0ca (2026-12-27,
eight cores, five workers), called the sign-off run below: the rows that
CI runs, on the circuit and testbenches of this version. The tile's DRC,
LVS and extraction come from the clean-clone CI run of commit 37bfec1,
whose tile is unchanged since, and tile_pattern from `signoff sim` of
signoff/bittle_tile.toml on ee2f0ca. Each figure also names its view, which
is one of the following.

| View | What the deck contains |
|---|---|
| extracted tile | the whole macro, with the 4 x 4 tile as extracted by Magic in all 16 positions of the array and the periphery on its schematic with estimated wire loads |
| schematic | the schematic cell and tail, with junction areas from the drawn tile |
| model | the real-number SystemVerilog model |

Signoff's own table marks every row of signoff/bittle.toml "met on the
schematic", because that configuration is of kind models. The whole-macro
decks of the sign-off run include the extracted tile all the same (the
`cells.spice` of each run folder).

## Block diagram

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | a rising edge starts an access, the high phase evaluates and the low phase precharges |
| CEN | input | chip enable, active low, sampled at the rising edge |
| WEN | input | write enable, active low, sampled at the rising edge |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD | supply | periphery |
| VDDA | supply | array: cell pull-ups, bitline precharge, equalizer and write keepers |
| VSS | ground | common ground and substrate |

VDD and VDDA must be at the same voltage in operation. VDDA carries only the
array's current, so the array's hold leakage is read from that supply alone.
In SPICE the top subcircuit is `bittle` (spice/bittle.spice), with its pins
in the order of the table and the buses written A0..A3, D0..D15 and Q0..Q15.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| VDD = VDDA | 1.62 V | 1.80 V | 1.98 V |
| Temperature | -40 C | 25 C | 85 C |

Each Q was tested with a kit inv_2 and 10 fF of wire as its load.

Every figure is taken at one of the five corners below, named as the kit
names its model sections. In this kit fs is the slow NMOS with the fast PMOS,
and sf the reverse.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt | typical | 1.80 V | 25 C |
| ss | slow, resistors and capacitors high | 1.62 V | -40 C |
| ff | fast, resistors and capacitors low | 1.98 V | 85 C |
| sf | fast NMOS, slow PMOS | 1.62 V | -40 C |
| fs | slow NMOS, fast PMOS | 1.62 V | 85 C |

A row of the results may move its corner to another supply or temperature,
and says so. The crossings that this table leaves out (ss and sf at 85 C, fs
at -40 C, ff at -40 C) were run once for each block outside CI, without
mismatch, and are listed in the design notes (Crossings).

## Timing

Every whole-macro testbench clocks the macro at a 10 ns period with CLK high
for 5 ns and drives CEN, WEN, A and D 2.5 ns before the rising edge of the
cycle they belong to. These are the tested conditions, and the setup and hold
of the input latches have not been characterized beyond them. A user must
keep to the table below. The diagram shows a read of word a, a write of d to
word b and a standby cycle, one character to 0.5 ns, with the setup marked st.

```
ns               -2.5 0         5         10        15        20
                       _________           _________           _________
CLK       ____________|         |_________|         |_________|
          _______                                         ______________
CEN              |_______________________________________|
          ___________________________                     ______________
WEN                                  |___________________|
A         xxxxxxxX======== a ========X======== b ========Xxxxxxxxxxxxxxx
D         xxxxxxxxxxxxxxxxxxxxxxxxxxxX======== d ========Xxxxxxxxxxxxxxx
Q         == old =========X============= word a ========================
                 |<st>|                   |<-hold-->|
                      |acc|
                      read                write               standby
```

| Parameter | Value |
|---|---|
| Clock period | 10 ns |
| CLK high | 5 ns |
| Setup of CEN, WEN, A and D before CLK rises | 2.5 ns |
| Hold of CEN, WEN, A and D after CLK rises | until CLK falls |
| Access, CLK rising to Q (acc) | 2.188 ns at most over the corners |
| Q held | until the access of the next read |

Access is taken from CLK at 50 % to each toggling Q at 50 %, worst over
every read of the pattern testbench, with each Q loaded by a kit inv_2 and
10 fF. A write leaves Q unchanged.

| Corner | Access, transistors (ns) | Access, model (ns) |
|---|---|---|
| tt, 1.80 V, 25 C | 1.484 | 1.495 (1.476) |
| ss, 1.62 V, -40 C | 2.188 | 2.204 (2.195) |
| ff, 1.98 V, 85 C | 1.162 | 1.164 (1.152) |
| sf, 1.62 V, -40 C | 1.967 | 1.975 (1.952) |
| fs, 1.62 V, 85 C | 1.956 | 1.973 (1.941) |

The transistor figures are from the pattern testbench of the sign-off run
(extracted tile). The model's figures come from the model testbench of the
same run, with the access of that testbench's own short transistor read in
parentheses, against which the row model_access is judged. That read has a
write and three reads at `reltol=1e-4`, so its access is not the pattern
testbench's worst. The model (model/bittle.sv) holds a user to the same setup
and hold. An input that moves inside them makes Q unknown, and on a write
the whole memory too.

![access over the corners](access.png)

The plot shows the pattern testbench's access at each corner of the sign-off run
against the specification's limit and its stretch limit, with the model's
access and the model testbench's own transistor read beside them.

## Operation

### Read and write

The input latches are transparent while CLK is low and hold A, D, CEN and
WEN while CLK is high. While CLK is low the bitlines are precharged and
equalized to VDDA, the sense amplifiers are reset and every wordline is low.
At a rising edge with CEN low, precharge is released.

On a read the timing block raises the read enable RDEN and the decoder raises
RWL of the addressed row, whose AOI22 raises XWL at the same time to turn the
row's tails on. The read stacks of the row discharge BL or BLB of every
column. A chain of long-channel inverters started by the clock ends RDEN at
its tap T1, so the read wordline falls and the falling bitline stops well
above ground, and fires the sense enable SAE at tap T2, a short unit later.
Each column's sense amplifier is a StrongARM latch whose input pair is
gated by BL and BLB. While SAE is low its four nodes are reset to VDD. SAE
turns its tail on, the pair discharges its two drains at rates that the
split sets, and the cross-coupled NMOS and PMOS pairs above the pair
regenerate. An inverter on each of the latch's output nodes then pulls one
side of a cross-coupled output latch low through a single NMOS. The output
latch drives Q and holds it until the next read. The inverters' outputs
are low while SAE is low, so a write leaves Q unchanged. The bitlines
reach only the input pair's gates, so only gates cross from the VDDA
domain into VDD.

On a write the timing block raises the write enable WLEN and the decoder
raises WWL of the addressed row, with XWL as on a read. Every column's write
driver pulls BL or BLB low through a stacked pull-down for the WLEN pulse,
which ends at tap T2, while cross-coupled PMOS keepers hold the other bitline
at VDDA.

![a read of word 0 at tt](read_cycle.png)

![a write of word 0 at tt](write_cycle.png)

Both waveforms come from the pattern testbench at tt, 1.80 V, 25 C
(extracted tile) of the sign-off run, which saves word 0's row and bit 0's column
for them. The read is the first read of word 0 after the 1 us hold. VSSV0 is still about 50 mV below ground from the write of word 0
before the hold, rises to 0.20 V as the read starts and returns to ground
through the tails. Over every read of that run, bit 0's falling bitline
stands between 1.15 and 1.22 V at SAE's rise. The amplifier's input pair
then pulls both bitlines lower until the precharge, the high one by 0.24
to 0.27 V and the falling one by 0.13 to 0.14 V. The
write is that of word 0 in the second
pass, which flips bit 0.

### Standby

CLK low, or CEN high at a rising edge, is standby. Every wordline and XWL is
then low, every tail is off and the bitlines stay precharged. After an access
each row's VSSV starts at or below ground and takes from tens of
microseconds (ff, 85 C) to tens of milliseconds (cold) to reach its standby
level (design notes, Virtual ground below VSS after an access),
so the standby current figures apply once that time has passed. The standby
figures are taken with CLK low and CEN high. With CLK stopped high the 22
input and data latches draw far more from VDD than with CLK low (not
characterized), so CLK should be parked low.

### Power-up

The contents of the array and Q are undefined after power-up, and Q stays
undefined until the first read. No supply ramp has been simulated. Every
whole-macro testbench starts from cell states given by `.ic` or `.nodeset`.
The macro has no feedback amplifier, bias network or reference, so it has no
stability or start-up figure.

## Results

The table gives every row of the specification and of the project, with
its limit and its figure at each corner that the row names. Mismatch rows
give mean minus 3 sigma of 40 seeds. A stretch row is printed and gates
nothing. The run is the sign-off run unless the Run column says otherwise.

| Row | Limit | tt | ss | ff | sf | fs | View | Run |
|---|---|---|---|---|---|---|---|---|
| pattern_tt: checkerboard and inverse written, held 1 us with tails off, read back (bit errors) | 0 | 0 | | | | | extracted tile | sign-off |
| pattern: the same at every corner (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted tile | sign-off |
| access: clock-to-Q read access (ns) | at most 4.0 | 1.484 | 2.188 | 1.162 | 1.967 | 1.956 | extracted tile | sign-off |
| access_stretch (ns), stretch | at most 3.0 | 1.484 | 2.188 | 1.162 | 1.967 | 1.956 | extracted tile | sign-off |
| hold_snm: hold SNM, tail off, 1.62 V, 85 C (mV) | at least 150 | 558.0 | 570.4 | 544.5 | 491.7 | 614.5 | schematic | sign-off |
| write_margin: wordline-sweep write margin, 1.62 V (mV) | at least 120 | 718.8 | 668.4 | 751.0 | 787.9 | 640.4 | schematic | sign-off |
| leak_ff: hold leakage per bit from VDDA, read stacks included (nA) | at most 3.0 | | | 0.0222 | | | extracted tile | sign-off |
| leak_ff_stretch (nA), stretch | at most 1.5 | | | 0.0222 | | | extracted tile | sign-off |
| leak_reduction: hold leakage below the array with its tails held on, 85 C (%) | at least 25 | 54.9 | | | | | extracted tile | sign-off |
| read_energy: energy per 16-bit read, D held through the read (pJ) | at most 6.0 | 5.943 | | | | | extracted tile | sign-off |
| model_access: model's read access against the transistors (%) | at most 10 | 1.31 | 0.41 | 1.05 | 1.18 | 1.65 | model against the extracted tile | sign-off |
| bist: March C- controller against the model (failures) | 0 | 0 | | | | | RTL against the model | sign-off |
| bist_reset: unknown outputs after reset in Icarus | 0 | 0 | | | | | RTL | sign-off |
| bist_setup_slack: worst setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.086 | | | | | routed controller | sign-off |
| bist_hold_slack: worst hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.105 | | | | | routed controller | sign-off |
| bist_route: routing and antenna violations | 0 | 0 | | | | | routed controller | sign-off |
| address_tt: one-hot word at every address, read back (bit errors) | 0 | 0 | | | | | extracted tile | sign-off |
| write_margin_fs_cold: write margin, 1.62 V, -40 C (mV) | at least 120 | | | | | 614.9 | schematic | sign-off |
| standby_wake: read, write and read back from settled standby, 85 C (bit errors) | 0 | 0 | | | | | extracted tile | sign-off |
| standby_wake_ff: the same at 1.98 V, 85 C (bit errors) | 0 | | | 0 | | | extracted tile | sign-off |
| standby_vssv_fs: settled standby VSSV (mV) | at most 450 | | | | | 33.4 | extracted tile | sign-off |
| macro_leak_ff: whole macro's standby current from VDD and VDDA, per bit, every Q high, 1.98 V, 85 C (nA) | at most 3.0 | | | 0.753 | | | extracted tile | sign-off |
| macro_leak_25: the same at 25 C (nA) | at most 3.0 | 0.00268 | 0.000455 | 0.0305 | 0.00143 | 0.0386 | extracted tile | sign-off |
| macro_leak_85: the same at 85 C; at ff the run of macro_leak_ff (nA) | at most 3.0 | 0.110 | 0.0209 | 0.753 | 0.0428 | 0.757 | extracted tile | sign-off |
| tile_pattern: the drawn tile with its row drivers and column periphery, written, held 1 us, read back (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted tile (signoff/bittle_tile.toml) | signoff sim |
| read_margin: bitline split at SAE less the amplifier's offset, 40 seeds (mV) | at least 20 | | 211.0 | | | | extracted tile | sign-off |
| sense_offset_after0: amplifier's offset sigma after a 0, 40 seeds (mV) | at most 15 | 13.26 | 12.34 | 14.72 | 12.62 | 13.70 | schematic | sign-off |
| sense_offset_after1: the same after a 1 (mV) | at most 15 | 13.27 | 12.36 | 14.72 | 12.62 | 13.65 | schematic | sign-off |
| sense_memory: offset after a 1 less after a 0, without mismatch (mV) | at most 5 | 1 | 0 | 1 | 0 | 1 | schematic | sign-off |
| sense_q_excursion: Q's excursion on a decision 3 mV from the offset that leaves it unchanged (% of the supply) | at most 50 | 0.114 | 0.102 | 0.112 | 0.091 | 0.125 | schematic | sign-off |
| sense_domain_vdda_into_vdd: current from VDDA into VDD, one column, VDD at 0 V and 1.4 V (nA) | at most 1 | | | 0.00018 | | | schematic | sign-off |
| model_split: model's split against the transistors' smallest (%) | at most 15 | 5.28 | 5.11 | 6.79 | 5.36 | 5.23 | model against the extracted tile | sign-off |
| model_margin: model's split less the offset, both sigmas at 3 sigma (mV) | at least 20 | 426.4 | 243.9 | 637.3 | 399.1 | 245.9 | model | sign-off |

Every row of the run holds its limit. CI runs the read margin's 40 seeds
at ss. With the StrongARM latch, `make read-margin` (every corner) has not
been run, so the read margin is given at ss alone.

| Corner | Split, mean and sigma (mV) | Offset sigma (mV) | Margin, mean and sigma (mV) | Mean minus 3 sigma (mV) | Run |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 316.1, 33.3 | 10.95 | 312.0, 33.7 | 211.0 | sign-off |

The split is the bitline split at SAE's rise, smallest over the 16 columns
of a word and its inverse, and the offset pools every column's search.

![hold and read butterflies](butterfly.png)

The butterflies are those of the seed with the lowest hold SNM of the 40 at
sf, 1.62 V, 85 C (cell_snm of the sign-off run, schematic), the worst corner of
the hold_snm row. The hold butterfly has the tail off and VSSV at its
standby level, and the read butterfly has RWL high with the tails on.

## Standby current

The figures are those of the whole macro in standby (CLK low, CEN high)
from its settled operating point, with the extracted tile. The leakage figures are taken with ngspice's
gmin lowered to 1e-15 S, because the default adds about 1.8 pA across every
reverse-biased junction. The total per bit is the current from both supplies
over 256 bits.

| Corner | Temperature | VDD (nA) | VDDA (nA) | Total per bit (nA) | VSSV (mV) |
|---|---|---|---|---|---|
| tt, 1.80 V | 25 C | 0.598 | 0.0870 | 0.00268 | 108.0 |
| tt, 1.80 V | 85 C | 25.67 | 2.566 | 0.110 | 66.4 |
| ss, 1.62 V | 25 C | 0.0846 | 0.0319 | 0.000455 | 95.1 |
| ss, 1.62 V | 85 C | 3.808 | 1.541 | 0.0209 | 40.6 |
| ff, 1.98 V | 25 C | 7.547 | 0.256 | 0.0305 | 115.1 |
| ff, 1.98 V | 85 C | 187.1 | 5.626 | 0.753 | 93.6 |
| sf, 1.62 V | 25 C | 0.166 | 0.199 | 0.00143 | 81.2 |
| sf, 1.62 V | 85 C | 5.292 | 5.669 | 0.0428 | 84.2 |
| fs, 1.62 V | 25 C | 9.866 | 0.0228 | 0.0386 | 102.2 |
| fs, 1.62 V | 85 C | 192.3 | 1.418 | 0.757 | 33.4 |

Every figure comes from the standby testbench of the sign-off run. The periphery
on VDD draws most of the standby current where it is hot, and most of that
is the sense amplifiers' 32 output pull-ups, minimum-length devices that
are off in standby: one leaks 3.7 nA at ff, 1.98 V, 85 C and 4.7 nA at fs,
85 C (operating point of one device), so they cost about 118 of VDD's 187
nA at ff and 149 of its 192 nA at fs. Longer pull-ups would cut that
leakage but make a read draw more (design notes, Read energy at a
converged integration). The same array
with its tails held on draws 5.69 nA from VDDA at tt, 85 C, so the tails
save 54.9 % there. These figures hold with CLK parked low, from the
power-up state of the inputs and with every Q high. VDD draws more with Q
low, because the output latches' leakage follows their state.

The hold figures apply once each row's VSSV has relaxed from its level
after an access (at or below ground) to its standby level. The model gives
the time constant as the row's VSSV capacitance times half its standby
level over the net current into it at that half, and the settling time as
three time constants, at each corner's own temperature:

| Corner | VSSV time constant | Settling time | Run |
|---|---|---|---|
| tt, 1.80 V, 25 C | 2.0 ms | 6.1 ms | model testbench, sign-off run |
| ss, 1.62 V, -40 C | 25 ms | 76 ms | model testbench, sign-off run |
| ff, 1.98 V, 85 C | 27 us | 82 us | model testbench, sign-off run |
| sf, 1.62 V, -40 C | 15 ms | 44 ms | model testbench, sign-off run |
| fs, 1.62 V, 85 C | 149 us | 447 us | model testbench, sign-off run |

Two transistor runs check it (design notes, Model). A 15 ms transient of one
row of four extracted tiles at tt put VSSV at 95 % of its level after
5.81 ms, against 6.08 ms from the model. At fs, 85 C the extracted tile's
read row rose from -3.7 mV to 4.2 mV at 30 us and 11.6 mV at 60 us after a
read, where the model's exponential gives 3.0 and 8.6 mV.

![standby current against temperature](standby.png)

The plot shows the current from each supply at every corner at 25 and 85 C,
from the standby runs of the sign-off run.

## Energy

The energy of a cycle counts the charge drawn from VDD and VDDA times the
supply, and the charge that the CLK pin draws from its buffer. The charge
that the address, data and control pins draw from their drivers belongs to
the driving logic and is not counted. Every figure but the mean is the worst
cycle of its kind in the pattern testbench (extracted tile), which
integrates with the gear method at `reltol=1e-4`. The same deck with the
trapezoidal rule at that `reltol` and a 0.2 ns step cap gave 5.988 pJ for
the worst read at tt, 0.76 % above (`signoff sim` of
benches/read_energy_convergence.toml on ee2f0ca, the second run of `make
read-energy-convergence`). Read energy is
taken with D held through the read. A read whose D changes while CLK is low
draws more: with every D bit changing before each read, as the self-test
controller drives D, a read of the former amplifier drew 0.37 pJ more
(pattern testbench at its former tolerances), which would take a read
over the specification's 6.0 pJ limit; it was not run on this one.

| Corner | Read (pJ) | Run |
|---|---|---|
| tt, 1.80 V, 25 C | 5.943 | sign-off |
| ss, 1.62 V, -40 C | 4.496 | sign-off |
| ff, 1.98 V, 85 C | 7.880 | sign-off |
| sf, 1.62 V, -40 C | 4.515 | sign-off |
| fs, 1.62 V, 85 C | 4.899 | sign-off |

| Corner | Write (pJ) | Mean of the 32 writes (pJ) | Run |
|---|---|---|---|
| tt, 1.80 V, 25 C | 5.947 | 5.617 | computed from the sign-off run's tt pattern.dat |

The write figures were computed from the tt pattern folder of the sign-off run
with `read_energy_pj` of measure.pattern, given the 32
write cycles of benches/pattern.schedule.csv in place of its reads. The same
call over the reads gives 5.943 pJ, the figure that the run printed. The
worst write is that of word 7 in the second pass (cycle 41), which flips all
16 bits of the word. The writes of the first pass flip only the bits that
differ from the cells' start at zero.

## Self-test

The March C- controller (rtl/bittle_bist.sv) runs on the macro's own clock
and drives its pins within the timing above: every flop is clocked on the
falling edge of CLK, so the macro's inputs settle 2.5 ns ahead of the rising
edge and hold through the high phase, and Q is captured at the falling edge
of the read's cycle. A run of both backgrounds takes 323 cycles, 3.23 us at
the 10 ns period. Against the model it detects every stuck-at, transition,
address and inter-word coupling fault of its testbench at the right address,
and six of the eight coupling faults within a word. The stock OpenROAD flow
on sky130hd places and routes it in a die of 83.3 x 83.3 um with 0.086 ns of
setup slack and 0.105 ns of hold slack over the slow and fast corners with a
5 % derate, and no routing or antenna violation (sign-off run).

## Area

| Figure | Value |
|---|---|
| Cell | 7.95 x 2.11 um, 16.8 um2 |
| Tile pitch (four cells and the 5.40 um tail column, four rows and two 1.50 um tap rows) | 37.2 x 11.44 um, 425.6 um2 |
| Tile bounding box, as signoff reports it | 37.4 x 11.49 um, 429.7 um2, 26.9 um2 a bit |
| Array of 4 x 4 tiles at the tile's pitch (estimate) | 148.8 x 45.8 um, 6,809 um2 |
| Periphery (estimate) | 6,360 um2 |
| Macro (estimate) | 13,200 um2, 51 um2 a bit |

The tile was drawn, and the clean-clone CI run of 37bfec1 gave it zero DRC errors (KLayout deck,
Magic full rules) and an LVS match of 168 devices and 26 ports. Its
extracted wiring is 158.3 fF. The bounding box exceeds the pitch by the
metal 1 and metal 3 rails, which start 0.2 um left of the first cell, and
by 0.025 um of p+ implant around the substrate taps at the top and bottom.
The array has not been placed or checked by DRC, so its figure assumes that
the tiles abut at their pitch with each tile keeping its own tap rows.

The periphery has not been drawn, and its area is an estimate until it is.
It has 1,262 devices with 1,876 um of gate width in its schematics
(spice/ of ca27f7e), counted from the top level less the array. The drawn tile holds
168 devices with 125.4 um of gate width in its pitch, 3.39 um2 per um of
width, and the estimate takes the periphery at that density.

| Periphery block | Devices | Gate width (um) | Estimate (um2) |
|---|---|---|---|
| Input latches (6) | 60 | 48.0 | 160 |
| Timing | 58 | 135.3 | 460 |
| Decoder | 248 | 369.0 | 1,250 |
| Row drivers (16) | 192 | 656.0 | 2,220 |
| Columns (16), each with precharge, write driver, sense amplifier, output latch and data latch | 704 | 667.8 | 2,260 |
| Total | 1,262 | 1,876.1 | 6,360 |

The estimate scales with gate width rather than device count, because the
periphery's devices average 1.50 um against the tile's 0.75 um. By device
count at the tile's 2.53 um2 a device the periphery would take 3,200 um2.
Neither basis allows for the periphery's own routing, its supply rails or
the pins.

![the drawn tile](tile_layout.png)

The tile's picture is drawn by doc/tile_layout.py from the GDS that
`make layout` writes. It shows the n-well, diffusion and taps, poly, local
interconnect, the first two metals and their contacts and vias.

## Plots

The plots are drawn by doc/plots.py, which needs matplotlib and reads only
the run folders given on its command line. It names each plot's corner,
supply and temperature from the folder's own deck. With the folders of a
signoff run under build/signoff/bittle/spec:

```
python3 doc/plots.py --cell-snm build/signoff/bittle/spec/cell_snm/sf_temp_85_vdd_1.62_sample_18 \
    --pattern build/signoff/bittle/spec/pattern/tt \
    --access build/signoff/bittle/spec/pattern/{tt,ss,ff,sf,fs} \
    --model build/signoff/bittle/spec/model/* \
    --standby build/signoff/bittle/spec/standby/*
```

The plots above were drawn from the sign-off run's folders with these options,
the standby folders being those at 25 and 85 C. A pattern folder without pattern_nodes.dat
gives a read plot of CLK, Q0 and Q1 only, and no write plot.

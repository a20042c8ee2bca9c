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
          +--+---------+------+--SAE-------->| StrongARM, SR latch     |---> Q[15:0]
             | WLEN    |                     +----------^--------------+
          +--v---------v------+   RWL, WWL   +----------+--------------+
          | 4-to-16 decoder   |------------->| 16 x 16 10T cells       |
          | row drivers, XOR  |---- XWL ---->| 4 x 4 tiles, one tail   |
          +-------------------+              | and clamp a row a tile  |
                                             +-------------------------+
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in
`signoff run` of signoff/bittle.toml on a clean clone under `.ci/run`
(2026-12-25, held to two cores with `taskset`, two workers, 42 minutes).
Earlier runs of the same circuits with Sparse 1.3 and ngspice's `hsa` mode
gave the same figures within 0.2 mV, 1 ps and 0.002 pJ. The worst corner
is named, and mismatch rows give mean minus 3 sigma of 40 seeds.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Pattern written, held 1 us with tails off, read back | 0 bit errors | 0 | every corner | schematic |
| Clock-to-Q read access | at most 4.0 ns | 2.043 ns | ss, 1.62 V, -40 C | schematic, not yet with the extracted tile |
| Read access, stretch | at most 3.0 ns | 2.043 ns | ss, 1.62 V, -40 C | schematic |
| Hold SNM, tail off, 1.62 V, 85 C | at least 150 mV | 490.9 mV | sf | schematic, 40 seeds |
| Write margin, wordline sweep, 1.62 V | at least 120 mV | 640.3 mV | fs, 85 C | schematic, 40 seeds |
| Hold leakage per bit, ff, 1.98 V, 85 C | at most 3.0 nA | 0.0191 nA | ff | schematic |
| Hold leakage per bit, stretch | at most 1.5 nA | 0.0191 nA | ff | schematic |
| Leakage below tails held on, tt, 85 C | at least 25 % | 64.2 % | tt | schematic |
| Energy per 16-bit read, tt, 1.8 V | at most 6.0 pJ | 5.417 pJ | tt | schematic |
| Model's read access against the transistors | at most 10 % | not built | | |
| March C- controller: failures, reset, slack, routing | 0, 0, 0 ns, 0 | not built | | |

The project holds these rows of its own.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| One-hot word at every address, read back | 0 bit errors | 0 | tt |
| Write margin, fs, 1.62 V, -40 C | at least 120 mV | 615.2 mV | fs, -40 C |
| Read, write and read back from settled standby | 0 bit errors | 0 | tt and ff, 85 C |
| Settled standby VSSV, fs, 1.62 V, 85 C | at most 450 mV | 62.1 mV | fs |

Per corner, from the same run:

| Corner | Access (ns) | Read energy (pJ) | Hold SNM (mV) | Write margin (mV) |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 1.249 | 5.417 | 555.3 | 718.8 |
| ss, 1.62 V, -40 C | 2.043 | 4.265 | 565.1 | 668.7 |
| ff, 1.98 V, 85 C | 0.983 | 7.361 | 543.6 | 751.1 |
| sf, 1.62 V, -40 C | 1.826 | 4.094 | 490.9 | 788.0 |
| fs, 1.62 V, 85 C | 1.631 | 4.645 | 608.9 | 640.3 |

Hold SNM is taken at 1.62 V and 85 C at each corner's process, and write
margin at 1.62 V and the corner's temperature. In standby at tt, 85 C the
macro draws 1.88 nA from VDDA against 5.26 nA for the same array with its
tails held on, with VSSV settled at 82 mV. These leakage figures are taken
with ngspice's gmin lowered to 1e-15 S, because the default adds about
1.8 pA across every reverse-biased junction. Read energy is the charge
drawn from VDD and VDDA over one read cycle times the supply, worst over
the reads. Access runs from CLK at 50 % to a toggling Q at 50 %, each Q
loaded by a kit inv_2 and 10 fF.

![hold and read butterflies](doc/butterfly.png)
![a read at tt](doc/read_cycle.png)

The plots are drawn by doc/plots.py from run folders: the butterflies from
`signoff sim` of cell_snm at sf, 1.62 V, 85 C without mismatch, and the read
from the pattern testbench at tt in the run above.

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
At a rising edge with CEN low, precharge is released and the wordline enable
WLEN rises. The decoder raises RWL (WEN high) or WWL (WEN low) of the
addressed row, and the row's XOR raises XWL to turn its four tails on. A
chain of long-channel inverters started by the clock fires the sense enable
SAE at its tap T1 on a read and ends WLEN at tap T2. Each column's StrongARM
latch resolves the bitline split and sets an SR latch that holds Q until the
next read. A write pulls BL or BLB of every column low through a stacked
pull-down for the WLEN pulse while cross-coupled PMOS keepers hold the other
bitline at VDDA. CLK low or CEN high is standby, with every tail off. The
standby figures below are taken with CLK low and CEN high. With CLK stopped
high the 22 input latches' clock pull-ups, which stay short for speed,
leak about 0.8 uA at ff, 85 C (an estimate, not simulated), so CLK should
be parked low. Q is
undefined after power-up until the first read.

The macro has no feedback amplifier, bias network or reference, so it has no
stability or start-up figure.

## Use

The checks need ngspice, Magic, Netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off tool, which
judges every figure against the specification's limits. Python 3 with numpy
runs the measurements, and pytest their tests.

| Command | What it does |
|---|---|
| `make` | the pattern testbench at tt, printing bit_errors, access_ns, read_energy_pj and bitline_min_mv |
| `make layout` | draws the tile in Magic into build/layout (bittle_tile.gds and the three cells) |
| `make test` | regeneration check, the measurement tests, the layout, then `signoff run` on every configuration in signoff/, and the pending list |
| `make read-margin` | the read-margin testbench with 40 seeds at every corner, outside CI, into build/read_margin |

`make test` gives signoff one worker a core, at most five, because a
whole-macro run takes about 3.3 GB and one core (`make test JOBS=N`
overrides it). `make read-margin` takes about eight CPU-hours.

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
| signoff/ | the macro's and the tile's configurations, their locked limits and the pending list |
| tests/ | measurement tests, their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review, design notes, plots and the scripts that draw them |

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
turns the tails on for any access. The cell follows A. S. Yadav and
S. Nakhte, "Optimized High Performance 10T SRAM Cell Characterization",
section 2.4; none of that paper's figures is used here.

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

The figures of every row, with the corner of the worst figure, are in the report of the latest `signoff run` (build/signoff/bittle/spec/table.md).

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
bitline at VDDA. CLK low or CEN high is standby, with every tail off. Q is
undefined after power-up until the first read.

The macro has no feedback amplifier, bias network or reference, so it has no
stability or start-up figure.

## Use

The checks need ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A) and
`signoff`, the project's sign-off tool, which judges every figure against
the specification's limits. Python 3 with numpy runs the measurements, and
pytest their tests.

| Command | What it does |
|---|---|
| `make` | the pattern testbench at tt, printing bit_errors, access_ns and read_energy_pj |
| `make test` | regeneration check, the measurement tests, then `signoff run` on every configuration in signoff/, and the pending list |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row not yet met and every part of the
macro not yet built, each with its reason.

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file; `generate_levels.py` writes the tile, array and top levels |
| benches/ | ngspice testbenches; `generate_stimulus.py` writes the whole-macro fixture, stimuli and schedules |
| measure/ | SNM, pattern and leakage measurements (measure/README.md) |
| signoff/ | the configuration, its locked limits and the pending list |
| tests/ | measurement tests, their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review and design notes |

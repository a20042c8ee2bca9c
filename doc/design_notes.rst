Design notes
============

Each failure met while designing the macro, with its cause and its fix.
Figures name the run that gave them and say whether the tile was the
schematic or the extracted layout.

Address latch shorted to its own output
---------------------------------------

The first whole-macro run at tt (two writes and three reads) read word 0
back as the data of word 1. SPICE names are not case sensitive, so the
latched address nets ``a0`` to ``a3`` of the top level were the pins
``A0`` to ``A3``, and each latch drove its own input against the bench
buffer. Word 1 was written into row 0 as well. The latched nets are now
``al0`` to ``al3`` and ``abl0`` to ``abl3``, and the same run reads every
word back. Note that the checkerboard found this only because words 0 and 1
differ; an upper address bit lost the same way would not show in it, which
is why the ``address`` bench exists.

Sense enable late
-----------------

In the same run the bitline had fallen by 0.5 V within 0.9 ns of the clock,
but the sense enable came 1.8 ns after the clock and rose over 0.4 ns, so
the access was 2.6 ns against a 1.8 ns target. The chain had six units of
L = 0.6 um inverters (about 0.45 ns a unit) and the sense-enable gate was
small for 16 amplifiers. The chain now has three units of L = 0.4 um
inverters, T1 after the second, and the NAND3 and final driver of SAE are
twice as wide.

Whole-macro runs
----------------

A whole-macro deck without ``set ng_nomodcheck`` spent six minutes
expanding the kit's device subcircuits, growing faster than the square of
the instance count (16 tiles took 160 s, 8 tiles 34 s). With it, expansion
takes 13 s. A later replay of the pattern deck at tt points at ngspice's
model-bin reduction (modes ``hsa`` and ``spe``) as well. With neither that
mode nor ``ng_nomodcheck`` expansion took 455 s, and with ``spe`` mode
alone 16 s. Signoff's start-up file sets both, and the standby bench's own
ngspice runs read the same file.

The first load of the kit's 4,000 device instances cost 110 to 200 s
before the first timepoint, and a timepoint about 0.2 s, until the changes
described under CI on two cores below. In a
70 ns run at tt (two writes, three reads), ``reltol=1e-4`` took 1,215
points and ``reltol=1e-3`` 468 points, and the worst access differed by
3 % (2.513 ns against 2.586 ns, before the chain fix). The whole-macro
benches use ``bypass=1`` and a 5 ns step cap, so that the 1 us stops cost a
few hundred points. The pattern bench integrates with the gear method at
``reltol=1e-4``, because its read energy had not converged at the default
``reltol`` (Read energy at a converged integration, below).

CI on two cores
---------------

The first CI run on the landing machine failed its spec check after
3,799 s, where the same commit had passed in 41 to 54 minutes here on
eight cores. The part of its output that was kept names only the failed
check. The timings fit a machine of two cores: ``make test`` gave signoff
five workers, so five pattern runs of about 1,000 s of CPU each shared two
cores, and each would have needed about 2,500 s against the testbench's
30-minute time-out. Three changes followed.

- ``make test`` gives signoff one worker a core, at most five, so that a
  whole-macro run has a core of its own.
- The whole-macro operating point spent most of its 110 to 200 s in
  ngspice's handling of the 512 storage-node nodesets, which looks up every
  node of the matrix for each nodeset on every iteration, and Sparse 1.3
  finds each entry by walking a linked column. With KLU, in a 120 ns
  pattern run at tt the operating point fell from 186 s to 52 s and 797
  timepoints
  from 110 s to 76 s of CPU, with every probed waveform within 10 uV and
  0.4 uA of the Sparse run. The configuration sets ``options = "klu"`` for
  every deck.
- Signoff starts ngspice in its ``hsa`` mode, which keeps only the model bin
  that each device uses but also solves a full operating point at every
  point of a DC sweep. Mode ``spe`` keeps the reduction without the extra
  operating points. A cell_snm sample fell from 15.6 s to under 2 s, and
  its four butterflies without mismatch matched ngspice's default mode to
  the printed digits (1e-8 V), where ``hsa`` differed by up to 0.37 mV.
  Two cell_snm mismatch samples gave the same VSSV in both reduced modes,
  so the draws are unchanged.

Run here with ``signoff sim`` at tt, side by side with the standby
testbench, the pattern testbench took 625 s (1,000 s in the earlier CI run)
and gave the same access (1.249 ns), read energy (5.417 pJ) and bit errors
(0). The standby
testbench at tt, 85 C took 180 s of CPU for its two runs (286 s before)
and gave 1.8844 nA against 1.8836 nA, a reduction of 64.20 % against
64.21 %, and the same VSSV of 81.8 mV.

A whole ``.ci/run`` on a clean clone, held to two cores of this machine
with ``taskset``, then passed with SIGNOFF OPEN in 42 minutes. Each pattern
run took 514 to 674 s, the address run 264 s, a standby run 110 to 210 s
of CPU, and the planted fault 118 s.

CI budget
---------

The clean-clone CI run of 1dbaf32 took 69.2 minutes on eight cores and
292 CPU-minutes, which a two-core CI machine could not finish within its
120 minutes. The clean-clone run of 3984cf8 (``.ci/run`` with an empty
HOME, eight cores, five workers) took 50.4 minutes, both configurations
signed off. Each bench's time below is the span from the first to the last
file of each of its run folders, one thread a run, so close to its CPU
time. In the last 11 minutes of that run, during the planted faults, four
samples of ``make read-margin`` shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 1dbaf32 (min)
     - 3984cf8 (min)
   * - read_margin (ss)
     - 40
     - 45
     - 74.8
   * - pattern
     - 5
     - 65
     - 53.0
   * - model and its planted fault
     - 5 + 5
     - 27
     - 28.3
   * - standby
     - 12, now 10
     - 118
     - 12.9
   * - cell_snm and write_margin
     - 440
     - 10.5
     - 7.9
   * - address
     - 1
     - 6.4
     - 5.0
   * - sense_offset (with the StrongARM's copy at 1dbaf32)
     - 200, now 205
     - 10.5
     - 4.0
   * - tile_pattern (bittle_tile)
     - 5
     -
     - 3.5
   * - bist_flow and the row_xnor fault
     -
     - 4.4
     - 3.3
   * - sense_domains, bist and their faults
     -
     -
     - below 0.1
   * - total
     -
     - 292
     - 192.7

Per corner, a pattern run took 9.4 (fs) to 11.8 minutes (sf), a model run
2.5 to 3.1 minutes, a standby point 1.2 to 1.3 minutes and a read-margin
sample at ss 112 s. The standby testbench lost most (design notes,
Standby testbench's run time), and the amplifier's testbench lost the
StrongARM's copy and half its search. The read-margin sample costs more
than twice its 45 s of 1dbaf32, because every column now carries all
sixteen tiles (3.3 GB, about 0.78 MB a transistor), and the step control
that holds its split to a few mV (Read margin) costs about as much as the
``trtol=3`` that it replaced (97 to 110 s a sample before it). The total is about 13 CPU-minutes over the
180 that a two-core machine allows, and the run 5 minutes over 45 on eight
cores, of which the planted model fault's five corners took 14 minutes
after the rows. Not yet tried: the read margin's offset search as a second
transient after a ``reset``, which is about half a sample.

In the clean-clone run of 37bfec1, with the StrongARM latch, the rows of
signoff/bittle.toml took 61 minutes (3638 s) and about 300 CPU-minutes by
the same measure: read_margin 111.8 (40 samples of about 168 s), pattern
97.2 (about 19 minutes a corner), the model testbench 34.6, standby 23.7,
cell_snm and write_margin 14.8, address 8.4, sense_offset 6.5 and
bist_flow 3.1. The planted faults followed, the model's fault one corner
at a time at about 7 minutes a corner. The cell testbenches, which the
amplifier does not enter, took 14.8 minutes against 7.9 with the same
decks, so the machine ran about 1.9 times slower that day, and most of
the rise is not the circuit's. Only the model testbench grew faster (2.5
times), because its offset search now holds SAE high for 4 ns in 6 ns
cycles instead of 2 ns in 4 ns. The budget of about 180 CPU-minutes is not
met.

With the pattern testbench at gear and ``reltol=1e-4`` (Read energy at a
converged integration), ``signoff run --only spec`` of ee2f0ca on a fresh
clone (eight cores, five workers, with the trapezoidal pattern deck running
beside it) took 3617 s for the rows, and their spans summed to about 300
CPU-minutes by the same measure: pattern 177.1 (about 35 minutes a
corner, against 26 for tt when the machine was less loaded), read_margin
70.0 (40 samples of about 105 s), model 15.3, standby 15.0, cell_snm and
write_margin 10.0, address 5.1, sense_offset 4.8 and bist_flow 2.3. The
pattern testbench now costs about 80 CPU-minutes more than before, and
the budget is further from being met. Two scratch runs of the pattern
testbench at tt with tighter settings (gear with ``vntol=1e-7``,
``abstol=1e-13`` and a 0.5 ns cap, and the trapezoidal rule with a 0.2 ns
cap) ran into the bench's 30-minute time-out and gave no figure, so the
bench now allows 90 minutes, and the trapezoidal deck of ``make
read-energy-convergence`` 120.

Butterfly sweeps
----------------

A DC sweep whose step was (VDD - VSSV)/300 lost its last point to rounding,
so the curve stopped one step short of VDD and the SNM extractor refused it
as truncated. The sweep now stops half a step above VDD. In signoff's
``hsa`` mode the kit's models took about 12 Newton iterations a DC point
whatever the step, so a 2 mV grid cost 52 s a run, and 300 steps cost 15 s
and moved the SNM by less than 1 mV. The ``spe`` mode now used takes under
2 s for the 300 steps. Vectors of one analysis are gone after the next, so
the ``cell_snm`` testbench carries VSSV between its analyses in control variables, and its
forcing sources reach the cell's nodes through resistors that ``alter``
switches from 1e15 ohm to 1 milliohm, so that both operating points see an
intact row with VSSV floating.

Standby VSSV lower than planned
-------------------------------

The plan sized the clamp for a standby VSSV of 0.45 V at fs, 85 C. With the
present tail (3.0/0.15 um) and clamp (0.42/0.50 um) the tail's own
leakage holds VSSV at 80 to 107 mV at 85 C over every corner and 40 seeds
(``cell_snm``), so the clamp has little to do and the hold SNM keeps a wide
margin. With VSSV forced at sf, 85 C, the hold SNM falls from 509 mV at
0.2 V to 364 mV at 0.7 V, so a weaker tail or clamp could buy more leakage
reduction without reaching the SNM limit. A read butterfly with all 16
read stacks on into held bitlines lifts VSSV to about 0.19 V through the
four tails at sf, 85 C, above the plan's 100 mV read budget. In the macro
the bitlines fall within the read, so the current stops. The read-margin
testbench will measure the rise in a real read.

Default gmin in the leakage figures
-----------------------------------

ngspice's default gmin of 1e-12 S across every reverse-biased junction adds
about 1.8 pA a junction. At tt, 85 C it took the reference array from 5.26
to 8.62 nA and the macro from 1.9 to 5.1 nA, so the reduction read 41 %
instead of 64 %. Both standby decks set ``gmin=1e-15``; a run at 1e-18
gives the same figures within 0.1 %, and the operating point still
converges without stepping.

Virtual ground lifted at the start of a read
--------------------------------------------

In the standby testbench's wake-up read at tt, 85 C, RWL rose 0.14 to
0.24 ns before XWL, because XWL came from the driven wordlines through an
AOI22 XNOR and an inverter. In that gap the 16 read stacks of the row
dumped bitline charge into the floating VSSV, which rose to 0.76 V (0.93 V
at ff, 1.98 V), seven times the 100 mV read budget, and the stored-0 nodes
went with it. Nothing failed, but the cell's supply fell to about 1 V for a
moment. The XOR is now a single AOI22 of RWL.WWL and REB.WEB that drives
the four tails itself, with the decoder's enables standing for the
wordlines' complements, so XWL rises as soon as REB or WEB falls. The same
wake-up read peaks at 0.23 V. When an access ends, REB rises one driver
delay before RWL falls, so the tails turn off while the stacks are still on
for that delay.

Crossings
---------

The cell testbenches were run once, nominal and without mismatch, at the
crossings that the corner table leaves out (``signoff sim`` of
``cell_snm`` and ``write_margin``, schematic). Every figure holds its limit
with a wide margin. Standby VSSV rises when cold because the tail's and
clamp's leakage falls faster than the pull-ups'.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vssv_mv
     - hold_snm_mv
     - read_snm_mv
     - margin_mv
   * - ss, 1.62 V, 85 C
     - 80.5
     - 608.4
     - 589.1
     - 778.4
   * - sf, 1.62 V, 85 C
     - 90.9
     - 535.3
     - 511.2
     - 889.4
   * - fs, 1.62 V, -40 C
     - 172.7
     - 613.5
     - 622.6
     - 688.7
   * - ff, 1.98 V, -40 C
     - 211.9
     - 674.8
     - 669.0
     - 1095.4

The pattern testbench was run once at each crossing too (``signoff sim``,
schematic, one thread a run), and the standby testbench at ss, 85 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bit_errors
     - access_ns
     - read_energy_pj
   * - ss, 1.62 V, 85 C
     - 0
     - 1.918
     - 4.492
   * - sf, 1.62 V, 85 C
     - 0
     - 1.665
     - 4.359
   * - fs, 1.62 V, -40 C
     - 0
     - 1.542
     - 4.358
   * - ff, 1.98 V, -40 C
     - 0
     - 0.879
     - 6.535

At ss, 85 C, 1.62 V the standby testbench gave 0.0037 nA a bit, a reduction
of 46.2 %, VSSV at 66 mV and no wake-up error (schematic tile, the landed
periphery). The other three crossings were run with the extracted tile and
the long-channel periphery (``signoff sim`` of ``standby`` with ``--at``).
The first runs at all three failed the output-latch check after gmin
stepping, with ``hold`` and ``holdb`` at 0.63 to 0.79 V, which led to
holding each latch's ``hold`` node through the operating point. Then:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VDDA (nA)
     - VDD (nA)
     - Total a bit (nA)
     - Reduction (%)
     - VSSV (mV)
     - wake_errors
   * - sf, 1.62 V, 85 C
     - 5.670
     - 5.232
     - 0.0426
     - 69.5
     - 84.2
     - 0
   * - fs, 1.62 V, -40 C
     - 0.0087
     - 0.0408
     - 0.00019
     - 73.7
     - 227.5
     - 0
   * - ff, 1.98 V, -40 C
     - 0.0607
     - 0.4727
     - 0.0021
     - 75.1
     - 226.5
     - 0

VSSV rises when cold because the tail's and clamp's leakage falls faster
than the pull-ups'. The read-margin testbench's crossings are under Read
margin.

Whole-macro operating point at sf, -40 C
----------------------------------------

With every cell given by ``.nodeset``, the operating point of the address
deck at sf, -40 C, 1.62 V failed its first Newton iteration, and dynamic
and then true gmin stepping ended with every node near mid-supply: CLK at
0.79 V with its buffer's input at 0 V, every wordline at 0.64 V and every
cell at q = qb = 0.39 V (an ``op`` of that deck alone, 80 s, both with the
landed periphery and with the long-channel one). ngspice reported the
stepping as completed, so neither the log check nor the bit errors caught
it, because the first write pass overwrote the cells. The cells held by
``.ic`` instead kept the stepping running for more than 12 minutes, and
``itl1=1000`` did not finish in 3.5 minutes. The pattern and address
benches now skip the operating point (``uic``) with every cell's state held
by ``.ic``. The periphery settles from 0 V within a few nanoseconds, and
every storage pair is printed 1 ns before the first clock edge and must sit
at its rails (``measure/cells.py``), or the run fails. At sf the start took
19 s instead of more than 80 s. The standby and read-margin benches still
need a true operating point, because their virtual grounds must settle by
themselves, and they check their storage pairs after it.

Drawing the tile
----------------

The first extraction had no bitline connection, because Magic draws a via
with a border around its cut (0.055 um for via1 and 0.04 um for via2) and
the vias were drawn at the size of the cut, so no cut came out. They are
drawn at cut plus border. Labels placed over bare subcell geometry lost
their layer, so each storage-node label sits on a small patch of local
interconnect in the top cell. The local-interconnect and contact
enclosure rules (li.5, licon.8a, licon.5c, met1.5) apply on both sides
along one axis; widening the pads for them grew the cell from 7.85 to
7.95 um. A rerun loaded the old cells from disk and painted the new shapes
over them, so ``make layout`` starts from an empty ``build/layout``. The
tile testbench's operating point at sf, -40 C fell into gmin stepping with
the cells given by ``.nodeset`` and left all 16 at about 0.86 V (ss failed
the same way with KLU), so its storage nodes are held by ``.ic`` through
the operating point and checked at 9 ns, before the first edge.

The drawn cell is 7.95 x 2.11 um, twice the 4.0 x 2.6 um that the
schematic's wire loads assumed, because the 0.84 um devices lie side by
side with horizontal gates, the n-well sits in the middle and the two
cross-coupling poly contacts need their spacing. The extracted wiring of
one tile against the old estimates:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate (fF)
   * - BL0, BLB0
     - 3.5, 3.6
     - 2.0
   * - WWL0
     - 11.3
     - 3.5
   * - RWL0
     - 10.4
     - 3.5
   * - XWL0
     - 5.7
     - 3.5
   * - VSSV0
     - 9.5
     - 3.5

The wordlines are continuous poly strapped by metal 1 at every cell, so
most of their load is poly over field. The bitline junctions from the
drawing are about twice the schematic's earlier estimate (0.2226 um2
against 0.1176 um2 for an access or read device's bitline side).

Virtual ground below VSS after an access
----------------------------------------

In the tile testbench (extracted tile, every corner) VSSV of an accessed
row fell to -150 to -183 mV as the access ended and stayed at -50 to
-107 mV through the 1 us hold. The likely cause is XWL's falling edge,
which couples the row's VSSV down through the gate-drain capacitance of
the four 3 um tails while only pA of leakage flows into the floating net;
no run has yet isolated it. At that level the VSSV junctions are forward
biased by too little to conduct, and no bit error followed.

One run records how long the row takes to reach its standby level. The tile
testbench's deck was run at fs, 85 C with ``gmin=1e-15``, rows 0 to 3
written, row 3 read at 50 ns and then 60 us of standby (``signoff sim`` of a
scratch configuration around ``benches/tile_pattern.sp``, extracted tile,
not kept). VSSV of the read row left the access at -3.7 mV and rose to
-1.6 mV at 10 us, 4.2 mV at 30 us and 11.6 mV at 60 us, against the settled
33.4 mV of the standby testbench. Row 0, last written at 10 ns, went from
-49.7 mV to -12.2 mV over the same 60 us. The hold figures therefore apply
about 100 us or more after the last access at fs, 85 C, not tens of
microseconds.

Periphery leakage in standby
----------------------------

At ff, 1.98 V, 85 C the first cut drew 15.6 uA from VDD in standby
against 4.9 nA from VDDA, 60.9 nA a bit for the whole macro (standby
testbench, schematic tile). A kit pfet_01v8 that is off with the full
supply across it leaked 57 nA/um at L = 0.15 um, 1.4 nA/um at 0.18 um,
0.13 nA/um at 0.20 um and 2 pA/um at 0.25 um at that corner, while an
nfet_01v8 leaked 0.045 nA/um at L = 0.15 um (``op`` of one device a
length). The on-current of the pfet at tt falls by 20 % from 0.15 to
0.18 um and by 33 % at 0.20 um. Every PMOS that is off in standby now has
L = 0.18 um (wide devices) or 0.20 um (narrow ones, which leak more a um at
the same length), widened by a quarter where it drives a timed edge. The
standby testbench then gave 121.8 nA from VDD and 4.9 nA from VDDA, 0.495 nA
a bit, at ff, 1.98 V, 85 C (schematic tile), and 0.498 nA a bit with the
extracted tile.

Three failures came with it. A long channel on the latches' clock pull-up
sent the whole-macro operating point at ff into gmin stepping, which left
every cell at q = qb = 1.24 V; that device is on in standby with CLK low,
so it went back to L = 0.15 um. Several output latches sat at their balance
point (hold = holdb = 0.805 V) in some runs and drew 117 uA from VDD at ff;
the standby testbench now holds each latch's ``hold`` node and each cell's
stored 1 through the operating point (``.ic``) and checks every pair
afterwards. Widening long-channel devices for the same drive costs gate
area, and with the output stage widened access rose 65 to 76 ps and read
energy 0.26 pJ, so the output stage and the sense-enable driver kept their
widths. With CLK stopped high the 22 input and data latches draw far more
from VDD than with CLK low (not characterized), so the standby figures hold
for CLK low.

Standby operating point at fs
-----------------------------

With the extracted tile the standby testbench's operating point at fs,
1.62 V, 85 C fell into gmin stepping and left all 256 cells at
q = qb = 1.12 V, even with ``itl1=500`` and every storage node given by
``.nodeset``, because the leakage figures need ``gmin=1e-15``. The cells'
stored 1s are now held at VDDA by ``.ic`` through the operating point and
released at its end. A stored 0 and its row's VSSV are left free, so VSSV
still settles by itself (the failure that R8 describes came from holding
the stored 0s). The operating point then converged without stepping, in
177 s of CPU, with VSSV at 33 mV (``op`` and 2 ns of the fs deck alone).
The output latches failed the same way at sf, 85 C and fs, -40 C, and their
``hold`` nodes are held too.

Standby testbench's run time
----------------------------

In the clean-clone CI run of 1dbaf32 the standby testbench took about
10 minutes of CPU a point, where the ten points of ed755d7 had taken about
35 minutes in all. Profiled with ngspice's ``rusage`` on the ff, 25 C deck
of that commit (``ngspice`` on a copy of the run folder of ``signoff sim``,
not kept), the macro's run took 332 s, of which the transient was 43 s and
the operating point 274 s. That operating point needed 929 iterations
(dynamic gmin stepping since the amplifiers moved behind isolation
devices), each 0.29 s, against 0.017 s an iteration of the same circuit
without its ``.ic`` lines. For every ``.ic`` node ngspice clears that
node's row of the matrix on every iteration of the operating point, by a
walk over every node of the circuit, and the deck held 272 nodes so (each
cell's stored 1 and each output latch).

Each of those nodes is now held through the operating point by a 1 kohm
resistor to its rail, which the testbench opens (``alter`` to 1e15 ohm) at
1 ns, long before its standby window. At ff, 1.98 V, 85 C the macro's run
took 69.6 s of CPU and the reference 13.8 s, against 256.6 s and 18.6 s,
and every figure held: 0.469121 against 0.469141 nA a bit, hold leakage
0.0221692 against 0.0221862 nA a bit, VSSV 93.6 mV and no wake-up error
(``signoff sim`` of ``standby`` at ff, schematic periphery and extracted
tile). The operating point still needs gmin stepping at some corners, and
the storage check after it is unchanged.

Two of the twelve points repeated another's conditions: ff at 85 C is the
ff corner's own 1.98 V, and fs is already at 85 C. The row standby_vssv_fs
now names 85 C, so it shares the fs, 85 C run of macro_leak_85, and
macro_leak_85 leaves ff to macro_leak_ff, which holds the same figure to
the same limit at that point.

Sense amplifier
---------------

The first two landings used a StrongARM latch with its input pair on the
bitlines and a NAND set-reset latch behind it. The block testbench
``benches/sense_offset.sp`` searches an amplifier's offset, the split at
which its decision turns from 0 to 1, once after a decision of 0 and once
after a decision of 1. Over 40 seeds at each corner the StrongARM gave
an offset sigma of 18.6 to 26.4 mV, and its offsets after a 0 and after a
1 lay 48 mV (ss) to 118 mV (ff) apart on average and 152 mV at most
(``signoff sim`` of ``sense_offset`` on 1dbaf32, which kept the StrongARM
beside the isolation-coupled latch, schematic).

Two causes were found with scratch decks of 40 copies of the amplifier
(``.param MC_MM_SWITCH=1`` after the models, so that each copy draws its
own mismatch, tt, not kept). In some of them every device but one pair
carried ``mult=1e6``, which the kit's subcircuit uses only to scale the
mismatch. The regenerative NMOS pair (1.0/0.15 um, a threshold sigma of
19.9 mV) gave 27 mV of the 29 mV, the input pair 7.4 mV, and the PMOS
pair and the reset devices nothing. With the bitlines at the supply, the
input pair's drains must fall a threshold below the supply before the
regenerative pair conducts, which puts the input pair in triode, so the
regenerative pair's mismatch reaches the input at a gain of 1 and more: at
l = 0.5 um its 5.8 mV of threshold sigma gave 16 mV. The memory went away
with the output latch replaced by capacitors. The latch's NMOS gated by a
sense output sat above its feedback NMOS, so its channel was inverted or
floating according to the state the latch held, and OUT and OUTB carried
different loads.

From ec0e659 to 9084319 the amplifier was a latch coupled to the
bitlines through PMOS isolation devices, which were on while SAE was low,
so the latch nodes followed the bitlines. SAE turned them off, and two
inverters later the tail turned the latch on. Its NMOS pair's threshold mismatch is then the offset
at a gain of about 1.2, and 1.5/0.5 um devices (4.7 mV each) give an
offset sigma of 6.7 to 7.3 mV after either decision at every corner, 40
seeds each, with a memory of at most 1 mV (``signoff sim`` of
``sense_offset`` at each corner, schematic). The isolation devices and the
PMOS pair add nothing measurable. On the way:

1. Outputs taken from the latch nodes through NMOS switches enabled with
   the tail: the switches' mismatch (0.42/0.15 um, 50 mV) added 16 mV,
   for 18.4 mV at tt, because they connected the output latch's load to
   a falling latch node at a time that their thresholds set.
2. Each latch node into an inverter and a NAND gate with the enable: no
   memory and 6.6 to 7.3 mV, but the worst read at tt drew 6.235 pJ
   (pattern testbench, extracted tile), over the 6.0 pJ limit.
3. Each latch node into a NOR gate with the enable's complement, a header
   PMOS for each side: a memory of 11 to 15 mV. At the reset the node
   below the winning side's header discharged through the PMOS that its
   still-low latch node held on, and at the next decision it charged back
   through that PMOS's gate capacitance into that latch node.
4. The same NOR gates with one header shared by both sides: the node
   starts every decision at the same level on both sides, the memory is
   at most 1 mV, and the read drew 5.781 pJ at tt.

The outputs rise on a decision. A latch node swings fully in a read and
is recharged from its bitline, which the precharge pays for: about 12 fF a
node, 0.6 pJ a read for the 16 columns.

The isolation devices and the latch PMOS first sat in the VDD well, with
bitline levels on their diffusions. Whenever VDD was below VDDA they fed
it through forward-biased junctions and channels run in reverse. The
testbench ``benches/sense_domains.sp`` (one column with its precharge,
write driver, amplifier, output latch and data latch, each bitline loaded
with 60 fF, standby inputs, ff, 85 C, VDDA at 1.98 V) gave 417 uA from
VDDA into VDD with VDD at 0 V and 0.91 uA a bitline with VDD at 1.4 V
(the latter with VDD's own leakage at equal supplies taken off), and
15.7 uA from VDD into VDDA with VDDA at 0 V (a scratch copy with the old
subcircuit behind a VDDA port). Those devices were then moved to a well on
VDDA with their sources on VDDA, so only gates crossed between the
domains, and the same testbench gave 0.0055 nA and less than 1e-9 nA (``signoff sim`` of
``sense_domains`` at ff, schematic).

Q glitched on a read that left it unchanged when the split lay within a
few mV of the offset. At fs, a decision 3 mV from the offset held both
latch nodes at 0.73 to 0.76 V for about 500 ps, because the 0.50/0.30
latch PMOS pair was weak, and the NOR outputs, enabled by enb before the
tail turned on, both rose (OUT to 1.57 V, OUTB to 1.24 V), so the output
latch reset and set again and Q fell to 67.6 % of the supply and
recovered. The amplifier's testbench has since made two such decisions
after its searches, one each way, and prints Q's largest excursion towards the
other side (row sense_q_excursion). Enabling the outputs one inverter
after en alone still glitched 2 mV from the offset. The NOR outputs' pull-
ups were then fed from en, which acted as the header that both sides
shared, so the outputs could not rise before the tail was on, and the
latch PMOS pair was 0.42/0.18, which holds the winning node above the NOR gates' trip point.
en's pull-up was 1.68/0.25 since it fed the outputs too. Q then moved by
less than 0.01 % of the supply at every corner, and the offset sigma was
7.7 to 7.9 mV after either decision with a memory of at most 1 mV (40
seeds a corner, ``signoff sim`` of ``sense_offset``, schematic). Within
about 0.5 mV of the offset the fs decision still hangs for more than
1 ns and Q can glitch, which is true metastability.

The tracking of the latch nodes was measured with a scratch deck (a
bitline step of 200 mV, tau to 63 %, ss). The isolation devices' on
resistance sets it: 38.5 ps at 0.84 um, 27.0 ps at 1.26 um and 21.7 ps at
1.68 um, with the offset unchanged, while latch NMOS of 1.0/0.5 um cut it
by 15 % for about 3 mV more offset sigma. Isolation devices of 1.68 um
raised the split at ss by 25 mV in the read-margin testbench without
mismatch, but doubled SAE's load and made the access 48 ps slower there,
so they stay at 0.84 um.

The amplifier's testbench searches over +-64 mV in 7 steps, once after
each decision, and costs about 1.2 s of CPU a run, against 2.2 s with the
StrongARM's copy and a 9-step search.

StrongARM latch
---------------

The isolation-coupled latch met every row, but it was not the StrongARM
latch that the specification names, so from 9084319 each column has a
StrongARM latch again, mended at the two causes above. Its input pair
(1.2/1.0 um) is gated by BL and BLB alone and meets at a tail (0.42/0.5
um) clocked by SAE. The cross-coupled NMOS (1.6/0.4 um) and PMOS
(0.42/0.3 um) pairs sit above the pair, and PMOS devices reset all four
nodes to VDD while SAE is low. An inverter on each output node, a
gate-only load that does not follow the output latch's state, drives the
output latch. The test ``tests/test_sa_structure.py`` reads the netlist
and fails unless the bitlines reach only the gates of such a pair.

With the bitlines at the supply the input pair cannot stay saturated once
its drains fall a threshold below the supply, so the regenerative pair's
mismatch still reaches the offset at a gain above 1. Three things keep it
down. A long, narrow tail holds the pair at a small overdrive, so more of
the drop lies across the pair: with a 1.0/0.15 um tail the offset sigma
was 15.4 mV at tt, with 0.42/0.5 um 12.5 mV. The regenerative pair and
the PMOS pair are long (0.4 and 0.3 um), and the input pair is wide. Splitting the
mismatch by group (40 seeds, ``mult=1e6`` on the rest, scratch copies)
gave, at ff with a 0.42/0.18 um PMOS pair, 8.2 mV from the input pair,
9.3 mV from the regenerative pair and 7.2 mV from the PMOS pair, for 15.0
mV in all, and at fs 7.6, 8.7 and 5.2 mV. The first scratch StrongARM,
with NOR outputs and its enables, a 2.0/0.3 um input pair and a 1.0/0.5 um
regenerative pair, gave 19.5 mV at tt, of which 15.7 mV came from the
regenerative pair.

The isolation-coupled latch's NOR outputs needed an enable two inverters
after SAE. The StrongARM's output nodes are reset high, so inverters are
low while SAE is low without an enable, which saves the enable's charge.
In a scratch deck of one amplifier with its output latch (a 100 mV split,
SAE from an ideal source, tt) a decision drew 55.8 fC from VDD, against
51 fC for the former latch, bitline recharge included.

Attempts, each with ``signoff sim`` of ``sense_offset`` (40 seeds at every
corner, schematic) and of ``pattern`` (extracted tile, at the testbench's
former default tolerances, whose read energy had not converged):

1. Regenerative pair 2.5/0.5 um, PMOS pair 0.42/0.5 um, output inverters
   0.64/0.25 um (9084319): offset sigma 11.7 to 13.2 mV, but the worst
   read drew 6.322 pJ at tt, over the 6.0 pJ limit, with access 1.743 ns
   at tt and 2.539 ns at ss. Single changes gave 6.314 pJ with a
   0.42/0.18 PMOS pair, 6.099 pJ with a 2.0/0.5 regenerative pair, and
   5.781 pJ with both and 0.84/0.25 inverters, so the narrow inverters
   cost about 0.3 pJ and the wider regenerative pair 0.2 pJ.
2. Regenerative pair 2.0/0.5 um, PMOS pair 0.84/0.3 um, inverters
   0.84/0.25 um (0a8ff72): offset sigma 11.6 (ss) to 13.9 mV (ff), memory
   at most 1 mV, Q's excursion at most 0.10 %, but the worst read drew
   6.183 pJ at tt, with access 1.669 ns at tt and 2.482 ns at ss. The
   same amplifier with a 0.42/0.18 um PMOS pair had drawn 5.781 pJ, so
   the wider PMOS pair cost 0.40 pJ, while at 0.42 um its length made no
   difference (6.314 against 6.322 pJ in attempt 1). Its offset at ff
   was 14.98 mV against the 15 mV limit. A PMOS pair of 0.42/0.5 um with
   a 0.65 um tail failed the amplifier's testbench at ss: without mismatch
   a split of 16 mV left an output at 0.76 V after 1.75 ns, and a
   decision 3 mV from the offset came out wrong.
3. Input pair 1.2/1.0 um, PMOS pair 0.42/0.5 um, regenerative pair
   2.0/0.5 um, inverters 0.84/0.25 um (ca27f7e): offset sigma 11.1 (ss)
   to 13.5 mV (ff) in scratch copies of the testbench, and the worst read
   drew 5.879 pJ at tt with access 1.619 ns there. The same with a
   1.0/1.2 um input pair drew 6.283 pJ, and with a 1.0/1.0 um pair 5.813
   pJ with 14.2 mV at ff. This amplifier landed; the attempts under Read
   energy at a converged integration changed its sizes.

In the clean-clone CI run of 37bfec1 (the amplifier of ca27f7e) every row
holds. Against the isolation-coupled latch in the CI run of 3984cf8:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Offset sigma after a 0 and a 1 (mV)
     - Q's excursion (%)
     - Read energy (pJ)
   * - tt
     - 1.293 -> 1.619
     - 7.81, 7.78 -> 12.06, 12.16
     - 0.141 -> 0.098
     - 5.907 -> 5.884
   * - ss
     - 2.036 -> 2.477
     - 7.71, 7.71 -> 11.12, 11.12
     - 0.124 -> 0.081
     - 4.537 -> 4.683
   * - ff
     - 0.989 -> 1.288
     - 7.92, 7.92 -> 13.40, 13.40
     - 0.136 -> 0.109
     - 8.137 -> 8.596
   * - sf
     - 1.805 -> 2.074
     - 7.61, 7.63 -> 11.46, 11.40
     - 0.178 -> 0.070
     - 4.554 -> 4.601
   * - fs
     - 1.633 -> 2.236
     - 7.92, 7.92 -> 12.67, 12.68
     - 0.124 -> 0.101
     - 4.910 -> 5.154

The memory is at most 1 mV, and the current from VDDA into VDD a column is
0.00018 nA against 0.0055 nA. The read margin at ss, mean minus 3 sigma of 40 seeds, is 214.1 mV against 164.4 mV, from a bitline split of 316.7 mV (sigma 32.8 mV) at SAE's rise, where the former latch resolved 222.7 mV on its latch nodes. The access
is 0.27 to 0.60 ns slower, because the weak tail that keeps the offset
down also slows the decision (in the scratch decks a 1.0/0.15 um tail
decided a 100 mV split in 364 ps at tt, the 0.42/0.5 um tail in 626 ps).
The offset
sigma is 1.5 to 1.7 times the former latch's and stays 1.6 mV or more
below the 15 mV row.

The StrongARM pulls both bitlines down while it decides, through its input
pair's gate capacitance, after SAE has risen: over the reads of the
pattern testbench at tt the high bitline falls by 0.24 to 0.27 V and the
falling one by 0.13 to 0.14 V more, and the charge returns when the
amplifier resets (Read energy at a converged integration).
The read margin takes the split at SAE's rise, and the precharge restores
both bitlines. The timing block still fires SAE a short unit after the
read wordline's end, which the isolation devices' lag once needed. Firing
at t1 would win back some access but was not tried.

Output latch
------------

The output latch was a NOR set-reset latch with stacked pull-ups and two
inverters to Q, so Q rose four stages after OUT: 296 ps at tt and 470 ps
at ss in the read-margin testbench without mismatch. OUT and OUTB now
pull the two nodes of a cross-coupled pair low through single NMOS, and Q
is driven from one of them, so Q rises two stages after OUT and falls
three stages after OUTB (136 ps and 186 ps at tt).

Read margin
-----------

The read-margin testbench (``benches/read_margin.py`` writes
``benches/read_margin.sp``) reads row 0, the weakest in the whole macro,
and then row 1, which holds its inverse, from settled standby through the
real latches, timing, decoder and row drivers, with mismatch in every
device. The array is all sixteen extracted tiles, so every column carries
its whole bitline, and the other fourteen rows hold data that leaks
against the reads (columns 0 and 1 of each tile against the word, 2 and 3
against its inverse). After the reads, resistors on every bitline
close to sources that hold the higher bitline at its level at SAE and the
lower one below it, and a bisection of 6 steps over +-64 mV finds each
sense amplifier's offset, one search per amplifier, since the amplifier
keeps no memory of its last decision. Each sample prints the split at SAE
of every column and read, each amplifier's offset, the window from the
read wordline's rise to SAE for each read and the virtual ground's peak.

With seven tiles, which gave four of the sixteen columns their whole
bitline, a sample cost 56 to 61 s and 2.15 GB at ss. With sixteen it costs
97 to 110 s and 3.3 GB (``signoff sim``, extracted tile), the memory being
the kit's device instances, about 0.78 MB a transistor. The seven-tile
sample had cost about 45 s, against 110 to 171 s before that.
Three changes had made it faster. The single search takes 6 cycles of 4.5 ns
in place of 22 cycles of 8 ns. A nodeset of 0.1 V on every virtual ground
spares the operating point its gmin stepping (93 iterations against 419
without bypass). Bypass is now set in the netlist: the control section's
``option bypass=1`` after the operating point had no effect on the resumed
transient (3,621 iterations with and without it), while ``.options
bypass=1`` halved the transient. The step is set by ``trtol=3``, which
costs 1.6 times the timepoints, because the default put the read
wordline's rise 62 ps and SAE 47 ps late at fs against a run at
``reltol=1e-4``, and the split 20 mV low (256 against 276 mV on one seed),
by an amount that varied from seed to seed. With ``trtol=3`` both edges
lie within 5 ps of that run and the split within 1 mV (``ngspice`` on
the run folders of ``signoff sim`` at fs, not kept).

Every measure of the testbench is windowed after the clock edge it belongs
to, each clock edge being searched from the start of its own input edge,
and each is checked against its window after a sentinel value, so a
measure that failed and kept an old value stops the sample with an error
and exit status 1. In the run of 1dbaf32 at sf, seed 23 had taken column
7's enable as the first crossing of its en node over the whole run, at
-5 ps from the start-up, and printed a stale margin of -610 mV, which
signoff refused. Before the first edge the testbench now also checks that
every amplifier's enable has stayed low and its latch nodes sit at VDDA.

That check then stopped seeds 2 and 3 of 4 at sf. Their operating points
had needed true gmin stepping after dynamic gmin stepping failed, and
ngspice reported it as completed with CLK at 0.79 V behind a buffer whose
input was at 0 V, SAE at 0.42 V and every enable at 0.77 V, the state that
the address testbench once met at the same corner. Without bypass dynamic
gmin stepping found the right state, so bypass probably lets the stepping
accept a state that is not a solution. A ``.nodeset`` on 250 periphery
nets, ``itl1=500`` and source stepping did not help. The periphery's
top-level nets are now held at their standby levels through 1 kohm during
the operating point, as the cells are, and released with them at 0.4 ns.
Dynamic gmin stepping then converged on every sample tried, and
``noopiter`` skips the direct attempt, which never converged. The message
"Too many iterations without convergence" that the stop at 0.4 ns printed
belongs to the operating point: ngspice stores it when a Newton loop of
the operating point reaches its limit and prints it at the next
interruption of the run.

The split was taken on the latch nodes as each amplifier's enable crossed
half the supply. There the nodes already regenerate by about 1 mV/ps, and
with ngspice's default charge tolerance the step control took 80 ps
across the enable's rise, so the figure depended on where the points fell:
45 mV rms a column against a run with a 5 ps step cap at sf, and 40 mV
rms against ``chgtol=1e-16`` at ss, which costs 265 s a sample instead of
105 s. Until 9084319 the split was then taken where the latch nodes held
it, as the enable left rest (10 % of the supply, below the tail's
threshold), and the sample stopped with an error unless SAE had by then
passed 75 % of the supply, where the isolation devices were off. With the
StrongARM latch the split is the bitlines' own at SAE's rise (StrongARM
latch, below).

The split's spread comes from the timing block. On 8 seeds at fs the split
followed the window from the read wordline to SAE, and the window's sigma
of 15.9 ps became 3.2 ps with the timing block's devices free of mismatch
(scratch copies of the run folders with ``mult=1e6`` on those devices,
which the kit's subcircuit uses only to scale the mismatch, not kept).
Freed one group at a time, the delay units took the window's variance
down by 58 %, the read enable's pull-down stack (1.5/0.15 um devices in
series) by 37 % and the sense enable's NAND and driver by 11 %, while the
decoder and the row drivers changed nothing. The cells' read current
mismatch took about 22 mV off the smallest split of a sample without
adding to its spread.

Attempts at the split's spread, each with ``signoff sim`` of the
read-margin testbench (8 seeds, extracted tile):

1. The delay units' widths doubled (1.68/0.84 um at L = 0.40 and
   0.35 um), the read enable's stack 2.5 um wide and the sense enable's
   driver narrowed from 12/6 to 9/4.5 um for the lighter amplifier: at fs
   the window's sigma fell from 15.3 to 10.9 ps and the split's from 27.6
   to 18.3 mV, but SAE came 54 ps earlier, so the margin went from 153.9
   to 132.7 mV, and the read at tt cost 5.908 pJ against 5.781 pJ.
2. The write pulse's delay unit, which every access charges, back at its
   narrow widths, since its mismatch moves only the end of WLEN: 5.730 pJ
   at tt, but t1 lost that unit's load and SAE came 40 ps earlier again,
   which left ss with a window of 163 ps and a margin of 18.4 mV.
3. The second delay unit's output stage at L = 0.40 um: at ss the window
   grew to 214 ps and the margin to 82.5 mV, and the read at tt cost
   5.893 pJ with an access of 1.538 ns.

Up to here the testbench took the split on the bitlines at SAE. A run
with the latch nodes saved (ss, one seed, not kept) showed that they held
only 25 to 30 % of it as the latch turned on. They follow the bitlines
through the isolation devices with a lag of about 60 ps at ss, the read
wordline was still on at SAE, and SAE's rise kicked them up by 40 to
70 mV, more on the higher side. Taken on the latch nodes as each latch
turns on, which is what the latch resolves, the margin at ss was
-5.4 mV on 8 seeds. The testbench takes the split there since. The
design was then changed so that the read wordline ends first and SAE
fires after the latch nodes have caught up:

4. SAE from t2, a unit after t1, which still ends the read wordline:
   t1 lost the load of SAE's NAND and came earlier, so at ss the read
   wordline became a 300 ps triangle that peaked at 1.0 V, and the margin
   was -17.6 mV.
5. The third unit at the first unit's widths, which gave t1 about its old
   load: 43.3 mV at ss, with a split of 246 mV and a sigma of 61 mV. The
   read wordline still peaked at 1.32 V at ss, because the read enable
   rose in 300 ps against the 16 final gates' enable inputs (about
   110 fF) from a 4.0 um pull-up.
6. The read enable's pull-up at 8.0 um: a full read wordline at ss and a
   margin of 433 mV there, but the read at tt cost 6.088 pJ, since the
   wordline was now on longer at every corner.
7. The second unit's output stage back at L = 0.35 um (6.065 pJ), and
   the first unit at L = 0.30 um with the third unit kept at L = 0.40 um,
   so that SAE still waits for the latch nodes: 5.703 pJ and an access of
   1.637 ns at tt, and 8-seed margins of 172 (ss), 208 (fs), 294 (tt),
   355 (sf) and 412 mV (ff). That was the sizing of 1dbaf32, before the
   access was won back (below).

Five-corner run
---------------

``make read-margin`` on commit 3984cf8 (``signoff sim`` of
``benches/read_margin.toml`` with 40 seeds a corner, extracted tile, whole
bitlines, the split held on the latch nodes, ``chgtol=1e-15``) gave the
figures below, smallest over the 16 columns of both reads in each sample.
No read returned a wrong bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split, mean and sigma (mV)
     - Offset sigma (mV)
     - Margin, mean and sigma (mV)
     - Mean minus 3 sigma (mV)
     - VSSV peak (mV)
     - CPU a sample (s)
   * - tt
     - 356.8, 18.1
     - 7.62
     - 353.4, 15.1
     - 308.0
     - 203
     - 107
   * - ss
     - 222.7, 20.3
     - 7.36
     - 218.8, 18.1
     - 164.4
     - 215
     - 114
   * - ff
     - 487.8, 17.1
     - 7.87
     - 485.1, 14.7
     - 441.1
     - 250
     - 105
   * - sf
     - 341.2, 21.4
     - 7.42
     - 339.2, 20.7
     - 277.0
     - 215
     - 125
   * - fs
     - 247.1, 16.0
     - 7.73
     - 243.5, 13.4
     - 203.3
     - 162
     - 99

The least margin is at ss, where CI runs the row. The split's sigma is 16
to 20 mV, about half the 31 to 41 mV of 1dbaf32's runs, of which the step
control's error on the split at the enable's half crossing (40 to 45 mV
rms a column, above) had taken a share. The offset sigma pools every
column's search. The CPU is the time from each sample's deck to its log,
with two samples at a time a corner on eight cores (ff and sf partly beside
the planted faults of the CI run).

Access won back
---------------

At 1dbaf32 the read wordline ended at t1 and SAE fired a whole slow delay
unit (L = 0.40 um) later, so that the amplifiers' latch nodes caught up
with the bitlines. That bought a read margin of several times the 20 mV
row and cost access: 1.637 ns at tt and 2.576 ns at ss in the clean-clone
CI run, against 1.374 and 2.043 ns at ed755d7. In the read-margin
testbench without mismatch (seven tiles, tt) the read went CLK to acc in
226 ps, RDEN 427, RWL 685, t1 606, the read wordline's end 925, t2 848, SAE
1026, the latch's enable 1156, OUTB 1293 and Q 1473 (falling) and 1589 ps
(rising). Attempts, each with that testbench at tt and ss:

1. The access gate as a NAND of CLK and the latched chip enable's
   complement, then an inverter, in place of the NOR of CLK's complement:
   acc came 118 ps later at tt, because the macro's CLK pin rises over
   about 450 ps under its 22 latches and its wire, and a stacked NMOS
   reaches its threshold late on such an edge. Withdrawn.
2. The NOR's pull-ups widened (6.0/0.18 and 4.0/0.15 um) with the clock
   inverter (2.0/1.0 um), and the read enable's stack with acc at the top,
   where the node below is already low: acc at 143 ps and Q at 1481 ps at
   tt, the split 447 mV against 417 mV, because the read wordline now
   rises 22 ps earlier against t1.
3. The output latch set and reset by single NMOS on a cross-coupled pair,
   with Q driven from it (Output latch, above): Q at 1304 and 1354 ps at
   tt, 2050 and 2115 ps at ss.
4. The third delay unit at L = 0.30 um, so that SAE fires about 50 ps after
   the read wordline ends at ss: 1.262 ns at tt and 1.962 ns at ss, the
   split at ss 229 mV against 313 mV without mismatch. In the pattern
   testbench 1.336 ns at tt with 5.783 pJ, and 2.068 ns at ss.
5. With the amplifier's outputs fed from its enable (Sense amplifier,
   above) and the output latch's pull-up of holdb at 1.68 um, the pattern
   testbench gave 1.293 ns and 5.907 pJ at tt, 2.036 ns at ss, 0.989 ns at
   ff, 1.805 ns at sf and 1.633 ns at fs, with no bit error (``signoff
   sim`` of ``pattern``, extracted tile). Every corner is at or below the
   figures of ed755d7. This is the landed timing.

Read margin of the first two landings
-------------------------------------

With the StrongARM amplifier the testbench read row 15 and then row 14.
Its offset depended on the amplifier's last decision by up to +-83 mV
without mismatch, so the search ran once for each state of the output
latch, 22 cycles of 8 ns, and each read was judged against the offset for
the state it had to change. A sample cost 110 to 171 s of CPU.

With T1 as landed, 8 seeds a corner (``signoff sim ... --samples 8``,
extracted tile, with the periphery as it stood partway through its
leakage sizing) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - SAE from CLK (ns)
     - Split mean, sigma (mV)
     - Offset sigma (mV)
     - Margin mean - 3 sigma (mV)
   * - tt
     - 1.035
     - 502, 41
     - 29.4
     - 334
   * - ss
     - 1.687
     - 510, 57
     - 28.2
     - 314
   * - ff
     - 0.784
     - 634, 29
     - 60.4
     - 375
   * - sf
     - 1.468
     - 916, 96
     - 13.5
     - 612
   * - fs
     - 1.270
     - 268, 32
     - 52.6
     - -16.7

Once each, without mismatch, at the crossings: ss, 85 C split 459 mV and
margin 400 mV; sf, 85 C 703 and 654 mV; fs, -40 C 415 and 428 mV; ff,
-40 C, 1.98 V 658 and 641 mV.

The row misses at fs. The plan expected a split of about 950 mV there, but
that came from the schematic tile: the same periphery gives 778 mV at fs
with the schematic tile and 305 mV with the extracted one, whose bitline
junctions and wordline wiring are far larger than the estimates. So T1
cannot move earlier at any corner. Firing 0.15 ns later at fs gave margins
of 456 to 553 mV on three seeds, against 94 to 136 mV as landed; the split
grows about 1.5 mV/ps there. The read lifts VSSV by 115 mV at ff, over the
plan's 100 mV.

Attempts at the read margin, each with ``signoff sim`` of the read-margin
testbench at fs, 85 C (extracted tile):

1. T1 one unit and a short stage after the access gate (0.2 ns earlier),
   with the read's wordline ended at the sense enable: at tt the split at
   SAE fell to 120 mV (no mismatch) and the pattern testbench's reads
   returned no toggling Q, so the change was withdrawn.
2. Two inverters between each sense output and the output latch, so that
   the amplifier sees a load independent of the latch's state: on 4 seeds
   mean minus 3 sigma was -117 mV (offsets up to 243 mV) against -16.7 mV
   on 8 seeds before. The buffers were withdrawn.
3. The read's wordline ended by its own enable from t1 (see Read energy,
   attempt 3), with the second delay unit at L = 0.35 um. On 4 seeds at fs
   the split was 221 to 301 mV, offsets up to 79 mV and mean minus 3 sigma
   103.7 mV against 13.3 mV before. The row holds on those seeds; the
   figures of the final run stand in the README.

Before the third attempt, 8 seeds at fs gave a
split of 279 mV (sigma 40 mV), offsets up to 221 mV and a margin of
139.9 mV (sigma 42.2 mV), so mean minus 3 sigma was 13.3 mV against the
20 mV row (``signoff sim`` of ``benches/read_margin.toml`` at fs, extracted
tile). Building the testbench met four failures. Its operating point with the
cells given by ``.nodeset`` fell into gmin stepping and left every cell at
q = qb = 1.10 V with VSSV at 555 mV at tt, so each cell's high node is
held at its rail through 1 kohm during the operating point and released at
0.4 ns, and every pair is checked at 0.9 ns against its row's VSSV. A
resistor on a misspelt node name silently made a new net once the tile's
names became flat, so the generator takes the names from the fixture's
generator and the VSSV check catches a stray one. A search window of
+-128 mV was exceeded in 4 of 9 early samples, so it is +-256 mV. With
``reltol=3e-3`` the operating point went wrong (VSSV peak 600 mV, negative
split), so the default tolerance is kept.

Before the third attempt settled, four variants were run at fs (4 seeds each,
the same seeds) and at the other corners (2 seeds each):

- The read's wordline ended half a delay unit after the access gate
  (WLEN from the first unit's middle node, through the decoder) met the
  energy at tt (5.883 pJ, pattern testbench) but fell before SAE at ss and
  sf. At sf one seed's split was 53 mV and its margin -17.7 mV, and at ss
  the splits spread from 178 to 537 mV. The ordering of the wordline's end
  and SAE must not depend on how long-channel and short-channel stages
  track, so the end now comes from t1, the tap that fires SAE.
- With the second delay unit at L = 0.30 um the split at fs fell to 133 to
  202 mV (margin down to 67 mV on 3 seeds); at L = 0.40 um it was 422 to
  575 mV, for about 0.35 pJ more at tt. L = 0.35 um gave 268 to 358 mV.
- The amplifier's tail narrowed to 1.5 um and its output resets to
  0.42 um, for 0.12 pJ less, raised the largest offset at fs from 69 to 77
  mV to 81 to 107 mV on the same seeds and cut mean minus 3 sigma from
  175.6 to 75.5 mV, so the amplifier kept its sizes.
- Ending the read with SAE's own complement (saeb) in place of a small
  inverter of t1 delayed the wordline's end by 60 ps, because saeb drives
  the SAE buffer, and cost 0.13 pJ at tt.

Read energy
-----------

Counting the clock pin's charge (0.35 pJ a read at tt), the periphery's
global wire loads and the extracted tile took the worst read at tt, 1.8 V
from 5.42 pJ to 7.18 pJ (pattern testbench, the long-channel periphery).
Of that, VDD gave 4.40 pJ, VDDA 2.13 pJ and the input pins 0.66 pJ, of
which the clock 0.35 pJ. The address, data and control pins' charge
belongs to the logic that drives them and is not counted. Until the third
attempt below, each bitline fell to ground in a read, because the read
wordline stayed on until T2.

Attempts at the read energy, each with the pattern testbench at tt, 1.8 V
(extracted tile):

1. The read's wordline ended at the sense enable (WLEN gated by the sense
   enable's complement), the decoder's final pull-ups 2.0 um wide and the
   read wordline's pull-down 3.0 um, with the output-latch buffers above:
   7.18 to 7.52 pJ, access 1.318 to 1.415 ns. The read wordline still fell
   0.5 ns after the sense enable, through the decoder's enable gate and the
   row driver, and the bitlines still reached ground.
2. The wordline gating and the 3.0 um pull-down alone, with the clock pin
   as the only pin counted: 6.844 pJ against 6.878 pJ without them (7.18 pJ
   less the other pins' 0.31 pJ), access 1.318 to 1.329 ns. The gain was
   too small for the change, so it was withdrawn.
3. The read's wordline ended by its own enable. The timing block drives a
   read enable RDEN (from the access gate until t1, reads only) straight
   into the decoder's final gates, in place of WLEN through the decoder's
   enable gate, so the wordline's end follows t1 through five stages and
   falls about 0.08 ns after SAE at tt and after it at every corner. The
   final gates' enable pull-up is 2.5 um, the read wordline's pull-down
   3.0 um and RDEN's pull-down 4.5 um for that edge, WLEN now pulses on
   writes only, and the precharge devices are 1.0 um and the equalizer
   0.42 um, since the bitlines stop above mid-supply. The read wordline now
   rises about 0.1 ns sooner, so the second delay unit is at L = 0.35 um
   to keep the split at fs. In a scratch deck built on the pattern
   testbench's fixture (a write and reads of both data at tt, 1.8 V, run
   with ``signoff sim`` and not kept), the worst read fell from 6.29 to
   5.13 pJ. The
   bitlines stop near 0.67 V instead of ground, precharge drew 0.85 pJ
   instead of 1.85 pJ, and the keepers 0.06 pJ instead of 0.30 pJ.

Per block, from a 0 V source on each block's supply in that deck, the
worst read after the change drew: timing 1.45,
precharge 0.85, sense amplifiers 0.96, output latches and drivers 0.59 to
0.84, row drivers 0.37, decoder 0.08 to 0.25, data latches 0.13 and input
latches 0.07 pJ. The pattern testbench then gave 5.670 pJ at tt, 1.8 V in
the clean-clone CI run of commit 45ae3ee (extracted tile), with the worst
access 2.043 ns at ss against 2.026 ns before, so the row is met. The decoder's write
enable gate (WLEN and the decoder's own complement of WEN_L) is redundant
since WLEN pulses on writes only; it stays until a whole run can check its
removal.

Read energy at a converged integration
--------------------------------------

The pattern testbench integrated with the trapezoidal rule at the default
``reltol`` and ``bypass=1``, and printed 5.884 pJ for the worst read at tt
with the StrongARM latch of ca27f7e (CI run of 9905dc6). The same testbench
with the gear method at ``reltol=1e-4`` gave 6.182 pJ on the same circuit,
with access 1.607 ns against 1.619 ns (``signoff sim`` of the pattern
testbench at tt, 26 CPU-minutes, where the five corners had taken about 90
in all), so the row was missed
and the error of the old settings was larger than the row's headroom. The
testbench now integrates with gear at ``reltol=1e-4``.

In a scratch deck of rows 0 to 3 of the macro (four extracted tiles in every
column, the periphery on its schematic, 10 fF more on each bitline for the
other rows, words 0 to 3 read in turn from stored data, 11 reads, not kept),
the worst read was 5.798 pJ with gear at ``reltol=1e-4``, the same to 1 fJ
with ``vntol=1e-7`` and ``abstol=1e-13``, with a 0.5, 1 or 5 ns step cap and
with or without bypass, and 5.793 to 5.797 pJ at ``reltol=2e-4``. The
trapezoidal rule at ``reltol=1e-4`` (``vntol=1e-7``, ``abstol=1e-13``) with a
0.2 ns cap gave 5.842 pJ (0.8 % above), and the old settings 5.864 pJ. ``make read-energy-convergence`` runs the pattern
testbench at tt against the same deck with the trapezoidal rule at
``reltol=1e-4`` and a 0.2 ns cap, and fails unless the two read energies
agree within 1 %. On the landed amplifier the pattern testbench in
``signoff run --only spec`` of ee2f0ca on a fresh clone gave 5.943 pJ, and
the trapezoidal deck, run by ``signoff sim`` beside it, 5.988 pJ (+0.76 %,
as ``read_energy_convergence.py compare`` prints); the make target itself,
which runs both, was not run.

Per block in the scratch deck, from a 0 V source on each block's supply, a read
drew 1.41 pJ in the sense amplifiers, 1.17 pJ in the output latches, 2.11
pJ in the rest of VDD (timing, decoder, row drivers, latches), 0.62 pJ from
VDDA and 0.33 pJ through the clock pin. The amplifier's input pair pulls
both floating bitlines down after SAE, but that charge returns when the
amplifier resets: in a block deck of one column (the amplifier, precharge
and output latch on two 26 fF bitlines, a 60 uA read current for 0.4 ns on
alternate bitlines, SAE and PCHB from ideal sources at the macro's timing,
gear at ``reltol=1e-4``, tt, not kept) a 1.2/0.8 um input pair moved the
charge from VDDA by 0.4 % and saved 4.5 fJ a column, nearly all from VDD:
the pair's channel charge, which the reset restores. Precharging only after
SAE had fallen (PCHB's pull-down gated by SAE's complement, a scratch change
to the timing block) raised the scratch deck's worst read by 11 fJ. So the amplifier's
read energy lies in the gate and channel charge of its pairs and in its
output stage, which the reset restores from VDD in every read, and its
offset sets how far they can shrink. In the block deck the amplifier drew
88.1 fJ a column from VDD and the whole column 203.5 fJ, and over the 16
columns the whole macro's read fell by 14.6 times the block's saving a
column in the runs below.

Attempts, each with the block deck at tt, ``signoff sim`` of
``sense_offset`` (40 seeds, schematic) and, where given, of ``pattern``
(extracted tile) at tt:

1. Regenerative pair 1.8/0.4 um, input pair 1.2/0.9 um, PMOS pair
   0.42/0.30 um, the output inverters kept: 11.1 fJ a column less, offset
   sigma at ff 14.2 mV, and the worst read 6.020 pJ with access 1.518 ns
   at tt. With the output inverters' pull-ups at 0.42/0.25 um in place of
   0.84/0.25 um the output latch drew 3.9 fJ more and the amplifier 2.9 fJ
   less.
2. The same without the resets of di and dib, so that the input pair's
   drains charge only to a threshold below VDD through the regenerative
   pair: 17.2 fJ a column less than before and an offset sigma at ff of
   11.6 mV, but at sf a decision 3 mV from the offset came out the wrong
   way on 1 of 40 seeds (2 of 40 in an earlier variant with a 2.0/0.4 um
   regenerative pair and minimum output inverters); the cause was not
   analysed. The amplifier keeps its four resets, and this was not run on
   the whole macro.
3. Regenerative pair 1.6/0.4 um, PMOS pair 0.42/0.30 um, output inverters
   at minimum size (0.42/0.15 um both), input pair 1.2/1.0 um: 16.0 fJ a
   column less in the block deck, offset sigma 12.3 (ss) to 14.7 mV (ff),
   and the worst read 5.943 pJ with access 1.484 ns at tt. With the
   junction areas of the former, larger devices left in the netlist the
   worst read had been 5.972 pJ. The output pull-ups are
   off in standby and leak 3.7 nA each at ff, 1.98 V, 85 C against 6 pA at
   0.84/0.25 um, so the whole macro's standby current there rose from
   0.294 to 0.753 nA a bit, and at fs, 85 C from 0.175 to 0.757 nA
   (standby testbench in ``signoff run --only spec`` of ee2f0ca), within the 3.0 nA
   rows. Pull-ups of 0.55/0.20 um, as strong, would leak 0.40 nA at ff and
   0.62 nA at fs, 85 C (operating point of one device), and cost 2.7 fJ a
   column more in the block deck, about 0.04 pJ a read; they were not run
   on the whole macro. Pull-ups of 0.42/0.18 or 0.42/0.20 um, which leak 0.64 and 0.24
   nA, cost 2.3 to 2.7 fJ a column more, most of it in the output latch.
   This is the landed amplifier.

Single changes in the block deck against the amplifier of ca27f7e, with the
offset sigma at ff (13.4 mV before): regenerative pair 1.5/0.5 um 7.7 fJ
less at 15.0 mV, 2.0/0.4 um 4.5 fJ at 13.7 mV; input pair 1.2/0.8 um 4.5
fJ at 14.5 mV; PMOS pair 0.42/0.30 um 1.6 fJ at 13.2 mV; the output
pull-ups at 0.42/0.15 um 2.6 fJ at 13.4 mV. A longer tail (0.42/0.7 um)
drew 1.4 fJ more and slowed the decision by 71 ps, and a wider, shorter
input pair of the same area (2.0/0.6 or 1.6/0.75 um, with a 1.6/0.4 um
regenerative pair) raised the offset at ff to 15.4 and 14.9 mV against 14.6 mV.

Self-test controller timing
---------------------------

The first routed run of the March C- controller (benches/bist_flow.py,
stock flow on sky130hd) missed setup by 1.03 ns at the slow corner. The raw
``start`` input, with 3.0 ns of the period taken by the tile's logic,
reached about 20 flops clocked on the falling edge, and the outputs to the
macro had only 1.0 ns after the falling edge, because the testbenches then
changed the macro's inputs 4.0 ns ahead of the rising edge. The flop with
reset in sky130hd takes 0.92 ns from clock to output there, and synthesis
merged the 16 ``d`` flops into two, each driving eight ports. ``start`` is
now registered before use, which adds one cycle (323 a run), and every
testbench changes the macro's inputs 2.5 ns ahead of the rising edge, so
the tested setup is 2.5 ns and the controller has 2.5 ns after the falling
edge. The routed controller then met setup by 0.086 ns and hold by
0.105 ns, with no routing or antenna violation. The slow corner is the
kit's ss library at -40 C, 1.60 V, which at that supply is slower than the
one at 100 C (-1.03 ns against -0.43 ns before the fixes).

Icarus
------

Icarus 13 returned 1 for ``$isunknown`` of a concatenation of known bits,
so the model's first write was marked unknown; the model tests a reduction
XOR against ``1'bx`` instead. Icarus cannot force a word of an unpacked
array, so the model keeps its storage as a packed array of words, whose
bits a testbench can force and release.

Model
-----

The model's first fit took its read current from one cell with RWL, XWL and
the bitline held at the supply, and its split came out about twice the
transistors' at SAE at every corner (972 against 489 mV at tt, 583 against
279 mV at fs), because the current is lower while RWL rises and while the
row's 16 read stacks lift VSSV through the four tails. The model testbench
now integrates each column's read charge from CLK to SAE in its timing
chain block, with the whole row reading into held bitlines, and takes the
effective current from it. The split is then 588 mV at tt and 338 mV at fs.
On the same row (row 15) it is 1 % (ss) to 16 % (sf) above the
transistors', because a held bitline keeps its full drain voltage, and
row 0 reads 60 to 80 mV below row 15 in the whole-macro run, which the
block run does not see. The access, which the split enters only through
the sense amplifier's logarithmic delay, agreed within 0.02 to 0.54 % at
the five corners (``signoff sim`` of the model testbench, before the
clean-clone run).

The model's read check first compared that split, taken without
mismatch, with the amplifier's offset at its mean plus 3 sigma, while the
split's own sigma over mismatch is several times the offset's. The model
then took the split's mean and sigma from a block deck of 28 copies of the
read path in one run, each drawing its own mismatch
(``benches/model/split.sp``): the timing block, row 0's final gate and
row driver, four whole cells holding 0 on one tail, and an amplifier, with
the loads that a copy leaves out lumped at the values that the chain block
measures at the corner through 0 V probes. Its margin was the split's mean
less the offset's mean magnitude less 3 times the root sum of squares of
the two sigmas, and a read is unknown where the margin is below zero. 28 copies
take 3.0 GB (40 would take about 4.3 GB), which leaves the sigma a standard
error of 13.6 % against 11.3 % for 40. On the way:

1. Copies that drew each cell as its read stack alone split 463 mV at tt
   without mismatch against the chain block's 413 mV. Four whole cells in
   their place split 408 mV.
2. The chain block starts from ``.ic`` with ``uic``, and row 0's floating
   VSSV stands at 217 to 298 mV at the clock edge against a settled
   standby level of 108 mV at tt, so the copies start where the chain
   block's row 0 stands. The model testbench's transistor read is
   therefore not a read from settled standby.
3. The first copies' operating point failed its direct and dynamic gmin
   steps, and true gmin stepping left every timing node near 0.9 V, which
   gave a split of 889 mV with a sigma of 6.8 mV. Every copy's nodes now
   get a ``.nodeset`` at their levels with CLK low, and the testbench
   stops unless every copy is at rest before the edge.
4. With mismatch the copies' mean lies 6 to 13 % above the same copy
   without it (451.4 against 408.3 mV at tt). Freeing one group of devices
   at a time from mismatch moved the mean by less than 10 mV each, so no
   single group carries the shift, and the model took the mean as it was.

A copy without mismatch agrees with the chain block within -5.4 to +6.0 %
over the corners (a capacitor charged on RDEN's rise stands for 15 final
gates whose load differs on the fall), so the testbench prints that
difference beside the split instead of stopping on it.

In the clean-clone CI run of 3984cf8 the model's margin against the
transistors' read margin (mean minus 3 sigma of 40 seeds, five-corner run
of the same commit) was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's split with mismatch, mean and sigma (mV)
     - Model's margin (mV)
     - Transistors' read margin (mV)
   * - tt
     - 361.7, 20.8
     - 293.0
     - 308.0
   * - ss
     - 260.9, 22.5
     - 187.6
     - 164.4
   * - ff
     - 461.8, 21.0
     - 391.2
     - 441.1
   * - sf
     - 369.0, 21.4
     - 298.8
     - 277.0
   * - fs
     - 252.1, 20.9
     - 182.6
     - 203.3

The model's margin lies within 50 mV of the transistors' at every corner,
above it at the cold corners (ss, sf) and below it at the others. The model
treats one column, while the transistors' figure is the smallest of 16
columns and two reads.

The time constant of a row's VSSV is its capacitance times half its
standby level over the net current into it held at that half. The model
gives 2.0 ms at tt and 149 us at fs, 85 C. A 15 ms transient of one row of
four extracted tiles at tt (scratch deck, not kept) put VSSV at 95 % of its
level after 5.81 ms, against 6.08 ms from the model. At fs, 85 C the
recorded tile run under Virtual ground below VSS after an access rose from
-3.7 mV to 4.2 mV at 30 us and 11.6 mV at 60 us, where the model's
exponential gives 3.0 and 8.6 mV.

Planted model fault
-------------------

The planted fault of the model first drew the timing chain's delay unit at
L = 0.20 um, so T1 came about 0.17 ns early. In the clean-clone CI run of
acf2c0c it was not counted as caught: at tt the transistors still read every
word with an 18 mV split, while the model gave every read as unknown
because its 31 mV split lies below the 80 mV offset, and the testbench
stopped with an error instead of a figure. A model that gives a read as
failing where the transistors make it has no access to compare, so the
testbench now prints its error as 100 % there. In the run of 68a44e4 the
fault was still not counted, because at ff and fs the transistors' own
reads failed (16 bit errors, a 10 mV split at ff), so those corners gave no
figure. The fault now draws the unit at L = 0.25 um. The transistors then
read at every corner, and at fs, 85 C the model gives every read as unknown
(split 33 mV against the transistors' 18 mV), so model_access fails there
at 100 % and holds at the other four corners (0.54 to 0.78 %, ``signoff
sim`` of the model testbench on a patched copy at each corner).

With the split's spread in the model's check and the timing of 1dbaf32,
the same fault gave at ss a split of 32.2 mV in the chain block and
31.7 mV in the whole macro, which still read without error, and the copies
a mean of 75.3 mV with a sigma of 29.1 mV, so the model's margin was
-16.2 mV and the model gave every read as unknown (``signoff sim`` of the
model testbench on a patched copy at ss). With the present timing, in the
clean-clone CI run of 3984cf8, the fault takes the model's margin to
9.8 mV at ss and 17.0 mV at fs, below the row's 20 mV, and to 52.9 to
160.3 mV at the other corners, while the transistors still read and the
model's access stays within 1.7 % of theirs, so the fault is caught by
model_margin.

Model with the StrongARM latch
------------------------------

With the StrongARM latch the split that the amplifier resolves is the
bitlines' own, so the chain block, the split copies and the whole-macro
read take BL less BLB at SAE's rise, signed the way each read must go,
and the sense delay runs from SAE's rise to OUT or OUTB. Near its offset
the StrongARM was still deciding 2 ns after SAE at ss, sf and fs, so the
model's offset search holds SAE high for 4 ns in a 6 ns period, about
what a read gives from T2 until CLK falls.

The copies then read 9 to 11 % above the chain block without mismatch at
tt and fs, and under the planted fault far more: at ss the copies gave
120 mV, the chain block 62 mV and the whole macro 57.6 mV, which still
read without error, and the model's margin stayed at 31.3 mV, so the
fault was not caught (``signoff sim`` of the model testbench on a patched
copy of 9084319 with the model's first changes). The copies' read
wordline, a lumped capacitor at the chain block's measured load, rises
faster than the real one and stays high about 12 ps longer, which weighs
most when the window from RWL to SAE is short. The model's margin now
takes the model's own split, the one that model_split holds against the
transistors, with the copies' sigma and the offset's mean and sigma. With
the model testbench of 0d1a4c5 (the amplifier of 0a8ff72) the fault gives
a margin of -27.3 mV at ss and makes the model's access fail there at
100 %, while the unpatched testbench gives 248.0 mV (``signoff sim`` at
ss). In the clean-clone run of 37bfec1 the fault gave a margin of 88.1
mV at tt and -27.0 mV at ss, with the model's access failing at 100 %
there, so model_margin and model_access fail at ss and the fault is
caught.

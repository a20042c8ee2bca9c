Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of both found two more
cases. Each finding below names the failing case, its severity, the fix,
and the bench or run that covers it. Findings that depend on a part not yet
built say so, and that part stands in the pending list (``signoff/pending``).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Hold SNM at fs, 1.62 V, 85 C: the fast off pull-ups lift a floating
       VSSV towards VDDA and the cell loses its state.
     - serious
     - A diode-connected clamp beside every tail bounds VSSV.
     - ``cell_snm`` (vssv_mv, hold_snm_mv, 40 seeds at every corner) and the
       ``standby_vssv_fs`` row of the standby bench.
   * - R2
     - Write margin at fs, where the kit's skew weakens the access device and
       strengthens the pull-up, more so on small devices.
     - serious
     - Corners named by the kit's device skew. Cell sized at fs, with long
       pull-ups and wide access devices.
     - ``write_margin`` at every corner and the ``write_margin_fs_cold`` row,
       40 seeds each.
   * - R3
     - Access at ss, -40 C, 1.62 V is about twice typical, so a 2.0 ns
       typical access lands on the 4.0 ns limit.
     - serious
     - Typical target 1.8 ns, worst 3.6 ns. The ratio is measured on the
       macro's own gates.
     - ``pattern`` access_ns at every corner, with the extracted tile in
       every position.
   * - R4
     - CPU time and memory of a whole ``signoff run``: eight whole-macro runs
       at once exhaust memory.
     - serious
     - Whole-macro runs under 3.5 GB and 30 minutes on one thread, one
       worker a core and at most five, the standby bench's two runs in
       sequence, no fault on a whole-macro row beyond typical.
     - CPU time and peak memory recorded for each bench and for CI. The
       whole CI was run held to two cores (design notes, CI on two cores).
   * - R5
     - Read split at fs, 85 C: the stacked read path slows hot while the
       inverter chain does not.
     - serious
     - fs is taken at 85 C and the chain tap T1 is set there.
     - ``pattern`` at fs, and the read-margin testbench at every corner
       (outside CI).
   * - R6
     - Sense amplifier offset and read-current mismatch were never simulated
       against the split.
     - serious
     - A read-margin bench with 40 seeds at every corner.
     - The ``read_margin`` row, 40 seeds at its worst corner in CI, and
       ``make read-margin`` at every corner (design notes, Read margin).
   * - R7
     - Each row's VSSV split into four nets, one per tile, so a row had one
       tail per net and the SNM bench showed half the spread.
     - serious
     - VSSV0..3 are tile ports joined along the row.
     - ``bittle_tile`` and ``bittle_array``, ``cell_snm``, which models
       exactly one such row, and LVS of the drawn tile.
   * - R8
     - Standby states set by ``.ic`` without ``uic`` pin VSSV near 0 V in the
       operating point.
     - serious
     - States set by ``.nodeset``, VSSV printed at two times.
     - ``standby`` (vssv_early_mv and vssv_mv).
   * - R9
     - The 1 us hold hardly moves VSSV when cold, so no access starts from a
       settled standby.
     - minor
     - The standby bench ends with a read, a write and a read back from its
       settled state.
     - ``standby_wake`` row.
   * - R10
     - Write-driver pull-downs leak from the precharged bitlines outside the
       tails.
     - minor
     - Data and write-pulse devices in series, and the current counted.
     - ``standby`` (VDDA current of the whole macro).
   * - R11
     - The first read after each hold did not toggle Q, and no read followed
       a write.
     - minor
     - Word 15 is read right after each write pass.
     - ``pattern`` sequence.
   * - R12
     - The model counted the wordline path twice.
     - minor
     - Access is T1 plus the sense amplifier and output stage.
     - The model testbench and its ``model_access`` row at every corner.
   * - R13
     - The model's access error could pass by its sign.
     - minor
     - Printed as a magnitude.
     - ``model_access`` and ``model_split``, both magnitudes.
   * - R14
     - The leakage budget assumed a negative gate-source voltage on every off
       NMOS, but the off pull-down sees body bias only.
     - minor
     - Budget stated on that basis.
     - ``standby``.
   * - R15
     - The self-test controller's slack rows read one corner each.
     - minor
     - Worst setup and hold over both corners.
     - ``bist_setup_slack`` and ``bist_hold_slack`` of the flow testbench.
   * - R16
     - Sense amplifier energy low by half.
     - minor
     - 2.0 pJ for the amplifiers, 5.0 pJ target for a read.
     - ``pattern`` read_energy_pj at typical.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The planned read-margin bench has one column, so each tail carries one
       cell instead of four and VSSV rises about a quarter as much, and it
       drives RWL, XWL and SAE without the real decoder, row driver and
       timing chain. The split it reports is high, and T1 would be set from
       it.
     - serious
     - The bench must read from the addressed row with all 16 cells and its
       four tails, start from the settled standby VSSV, and drive RWL, XWL
       and SAE through the real timing, decoder and row driver, with
       mismatch.
     - The read-margin testbench follows the rule with seven extracted
       tiles, and its ``read_margin`` row runs in CI at the worst corner.
   * - S2
     - The checkerboard writes the same word to words w and w + 8, and every
       even bit equals every other even bit, so an address bit (A3) with no
       effect or two swapped data bits still read back without error. The
       schedule of the pattern bench shows this by reading it.
     - serious
     - A whole-macro run at typical writes 1 << address to each word and reads
       every word back, so every row and column holds distinct data.
     - ``address`` bench and the ``address_tt`` row.

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The periphery on VDD drew 17 to 23 uA in standby at ff, 1.98 V,
       85 C, thousands of times the array's hold leakage, mostly through
       off pfet_01v8 devices of L = 0.15 um.
     - serious
     - Every PMOS off in standby has L = 0.18 or 0.20 um. The standby
       testbench prints the VDD current and the total of both supplies a
       bit.
     - ``macro_leak_ff`` (at most 3.0 nA a bit, ff, 1.98 V, 85 C) in the
       standby testbench, which also prints the total at tt.
   * - D2
     - Read energy left out the clock pin's charge and the periphery's
       global wires.
     - moderate
     - The charge into CLK from its buffer counts at VDD. CLK, PCHB, SAE,
       WDE, WLEN, the predecode lines and the decoder's enables carry wire
       loads estimated over the drawn tile's size.
     - ``read_energy`` in the pattern testbench, which also prints the
       other input pins' charge. The row is met (design notes, Read
       energy).
   * - D3
     - A whole-macro operating point could leave cells metastable unseen.
     - moderate
     - The pattern and address testbenches start from ``uic`` with every
       cell held by ``.ic`` and check every storage pair 1 ns before the
       first edge. The standby testbench holds each stored 1 and each
       output latch through its operating point and checks every pair of
       both runs.
     - ``measure/cells.py`` and the standby testbench's checks, with their
       tests. The sf case that showed it is in the design notes.
   * - D4
     - The sense amplifiers appeared to fire far later than the read needs.
     - performance
     - With the extracted tile the split at SAE was 268 mV at fs, not
       950 mV, so T1 could not move earlier. The read wordline now ends
       from T1 through its own enable and falls just after SAE, so the
       bitlines stop near the split instead of ground. T1 sits about
       0.05 ns earlier than landed, with the second delay unit at
       L = 0.35 um, set by the read margin at fs (design notes, Read
       margin and Read energy).
     - The read-margin testbench (``make read-margin``), outside CI for its
       cost, with fewer seeds than its row asks (pending).
   * - D5
     - Bitlines undershoot ground at ff.
     - minor
     - The pattern testbench prints the lowest bitline of the run
       (``bitline_min_mv``), with the extracted tile.
     - ``pattern`` at every corner.
   * - D6
     - Standby current takes tens of microseconds to reach its hold figure.
     - minor
     - The model relaxes each row's VSSV after an access with the time
       constant of its capacitance against its leakage, both from block
       runs at the corner, and the datasheet states the settling time.
     - The model testbench at every corner. One recorded transistor run
       of the extracted tile at fs, 85 C follows VSSV for 60 us after a
       read (design notes, Virtual ground below VSS after an access).


Findings of the review of the second landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The read-margin row read rows 15 and 14, while row 0 reads 60 to
       80 mV lower, and its 4 to 8 seeds could not judge a 3 sigma row.
     - serious
     - The testbench reads row 0 and its inverse in row 1 and prints the
       split of every column, the window from the read wordline to SAE and
       the virtual ground's peak of every sample. The row runs its 40
       seeds in CI at the corner where the five-corner run gives the least
       margin, and at every corner as ``make read-margin``.
     - ``read_margin`` (40 seeds in CI) and the five-corner run recorded in
       the design notes (Read margin) and the README.
   * - E2
     - The StrongARM's offset moved with its last decision by up to 83 mV
       without mismatch.
     - serious
     - The memory came from the NAND output latch's state-dependent load,
       and the large offsets from the regenerative pair working at a gain
       above 1 with its input pair in triode. The StrongARM now has a long
       tail, so its pair runs at a small overdrive, a 2.0/0.5 um
       regenerative pair, and inverter outputs, gate-only loads that do not
       follow the output latch's state.
     - ``sense_offset_after0``, ``sense_offset_after1`` (sigma of 40 seeds
       at every corner) and ``sense_memory`` (every corner, no mismatch).
       The first StrongARM's figures are recorded in the design
       notes (Sense amplifier).
   * - E3
     - The sense timing does not track the cell; the window from the read
       wordline to SAE is a quarter of T1, so the chain's mismatch
       dominates the split's spread.
     - serious
     - No replica in this macro (P1, P2). The per-sample figures showed the
       timing block's delay units and read enable stack setting the
       window's spread; both were widened within the energy headroom.
     - ``read_margin`` and the design notes (Read margin), which give the
       window's and the split's sigma before and after.
   * - E4
     - The model's read check used one hand-set offset and a split from
       row 15 into held bitlines.
     - serious
     - The model's offset mean and sigma come from a block run of 40
       copies at the corner, its split's sigma from a block run of 28
       copies of the read path with mismatch (F3), and its split is row 0's
       into floating bitlines, compared with the transistors'.
     - ``model_split`` (split_error_pct, every corner), ``model_margin``
       and ``model_access``.
   * - E5
     - Standby current after real accesses, with the inputs where use left
       them and CLK parked low or high, is 4 to 40 times the standby
       testbench's figure, past the 3.0 nA a bit row with CLK high.
     - serious
     - Not built yet. The standby testbench still starts from its power-up
       state with CLK low, and the figures hold only there.
     - Open. README and datasheet say to park CLK low.
   * - E6
     - The output hold (the earliest Q change after CLK rises) is not given,
       while the controller's constraints assume 1.0 ns.
     - moderate
     - Not built yet.
     - Open. The access at ff, 1.98 V, -40 C was 0.879 ns (design notes,
       Crossings), before the present amplifier.
   * - E7
     - ``make`` on a fresh clone failed, because the pattern target did not
       build the layout.
     - moderate
     - The pattern target depends on the layout target.
     - ``make`` run on a fresh clone (closing record of this change).
   * - E8
     - Input setup and hold are untested beyond the testbenches' 2.5 ns and
       the high phase.
     - moderate
     - Not built yet.
     - Open. The datasheet states the tested timing only.
   * - E9
     - The review table was stale (R6, R12, R13, R15, S1, D2).
     - minor
     - Those rows name the run or row that covers them now.
     - This table, kept with each change.

Findings of the review of the plan beyond the specification
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A replica bitline cannot reach a 150 to 250 mV split in a 16-row
       array, because its detector and driver delay does not track.
     - serious
     - No replica in this macro; the chain's devices were widened where the
       per-sample figures put the spread.
     - ``read_margin`` and the design notes (Read margin).
   * - P2
     - A replica would break the read-energy row.
     - serious
     - Every change to the read path was costed against the read energy at
       tt.
     - ``read_energy`` and the design notes (Sense amplifier, Read margin).
   * - P3
     - In sleep an input pin powers the gated rail back up.
     - serious
     - Not built yet (sleep mode).
     - Open.
   * - P4
     - With CLK parked high the latches' input PMOS break the standby row.
     - serious
     - Not built yet.
     - Open (E5).
   * - P5
     - The read-margin row at two corners does not fit the CI budget.
     - serious
     - CI runs the row at its worst corner alone and ``make read-margin``
       runs every corner. A sample with every column's whole bitline (F6)
       costs about 105 s.
     - ``read_margin`` in CI and the recorded five-corner run.
   * - P6
     - Buffers between the amplifier and its output latch once made the
       offsets worse, and a test without mismatch would not see that.
     - moderate
     - The amplifier's block testbench runs 40 seeds at every corner after
       either decision. Switches from the
       latch nodes (the same fault as those buffers) added 16 mV there and
       were replaced by gate-only stages.
     - ``sense_offset_after0``, ``sense_offset_after1`` and
       ``sense_memory``.


Findings of the review of the third landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The amplifier's isolation devices and latch PMOS had their wells on
       VDD with bitline levels on their diffusions, so VDDA fed VDD through
       them whenever VDD was lower: 0.9 uA a bitline at VDD = 1.4 V and
       about 0.4 mA a column at VDD = 0 V (ff, 1.98 V, 85 C).
     - serious
     - The bitlines reach only the gates of the StrongARM's input pair, so
       only gates cross between the domains.
     - ``sense_domain_vdda_into_vdd`` (one column, VDD at 0 V and 1.4 V
       against VDDA at 1.98 V, at most 1 nA). The supply-order run of the
       whole macro belongs to the retention and interface work and is
       open.
   * - F2
     - With CLK parked high after a read the amplifiers stay enabled. The
       isolation-coupled amplifiers leaked 5.05 uA at ff, 1.98 V, 85 C.
       The StrongARM latch with its output latch and Q's inv_2 draws
       16.2 nA a column there with SAE high, against 8.8 nA with SAE low
       (operating point of one column's blocks, BL at 1.98 V, BLB at
       1.2 V, Q high, a block deck not kept).
     - serious
     - Not built yet (standby in every state).
     - Open.
   * - F3
     - The model's read check left out the split's spread.
     - serious
     - The model's margin is its split less the offset's mean magnitude
       less 3 times the root sum of squares of the split's and the
       offset's sigmas, each from a block run with mismatch at the corner.
     - ``model_margin`` and ``model_split`` at every corner, and the
       planted fault ``delay_unit_short``.
   * - F4
     - ``make test`` took 292 CPU-minutes, too many for a two-core CI
       machine.
     - serious
     - The standby testbench's operating point holds its nodes by
       resistors instead of ``.ic`` (3.3 times faster), two repeated
       standby points are shared, and the amplifier's testbench lost the
       StrongARM's copy and half its search.
     - The per-bench CPU table in the design notes (CI budget), from a
       clean-clone run.
   * - F5
     - Q glitched on a read that left it unchanged when the split lay
       within a few mV of the offset (fs).
     - moderate
     - The outputs are inverters on the StrongARM's output nodes, which
       are reset to VDD, so both outputs stay low until the latch
       resolves.
     - ``sense_q_excursion`` (every corner, at most 50 % of the supply).
   * - F6
     - The read-margin testbench gave four of the sixteen columns their
       whole bitline.
     - serious
     - Every column carries all sixteen tiles.
     - ``read_margin``.
   * - F7
     - The read margin was bought with a fifth of the access time.
     - serious
     - A wider access gate, a faster output latch and a shorter third delay
       unit (design notes, Access).
     - ``access`` at every corner and ``read_margin``.
   * - F8
     - Stale text in the pending list, the configuration, this table, the
       README and the timing block.
     - minor
     - Each brought up to date with the change that makes it true.
     - This table, kept with each change.
   * - F9
     - A read-margin sample at sf printed a stale margin from a measure
       that had failed.
     - serious
     - Every measure is windowed after its own clock edge and checked
       against its window, the amplifiers are checked at rest before the
       first edge, every failure stops the sample with an error, and the
       periphery is held at its standby levels through the operating
       point.
     - ``read_margin``.
   * - F10
     - The amplifier was not the StrongARM latch that the specification
       names.
     - moderate
     - A StrongARM latch with its input pair on the bitlines.
     - ``tests/test_sa_structure.py`` and the sense, pattern and
       read-margin rows.
   * - F11
     - Four document statements claimed more than their runs: standby
       current without Q's state, an estimate for CLK parked high, read
       energy without D's condition, and pin energies from ringing currents.
     - minor
     - Conditions stated, figures withdrawn.
     - README and datasheet.
   * - F12
     - The read energy at tt exceeded 6.0 pJ once integrated to
       convergence (6.182 pJ); the default tolerances had given 5.884 pJ.
     - moderate
     - Gear at ``reltol=1e-4``, and a smaller regenerative pair and
       output inverters.
     - ``read_energy`` and ``make read-energy-convergence``.

Findings of the review of the sleep plan
----------------------------------------

The sleep mode is not built yet, so each finding below is open and is
taken up with the sleep mode.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - An isolation gate on VDD that drives the CEN latch's input powers
       the gated rail back up.
     - serious
     - The chip enable is forced off after its latch, at the timing
       block's access gate, through gates only.
     - Open.
   * - G2
     - The sleep budget counted only the headers.
     - serious
     - Every always-on device is budgeted on its own line, at L of
       0.25 um or more and fingers of 2 um or more.
     - Open.
   * - G3
     - SLP acting asynchronously cuts an access or makes a clock edge.
     - serious
     - SLP is sampled while CLK is low, as in a clock gate.
     - Open.
   * - G4
     - The clamps let go before VDDP is back.
     - serious
     - One always-on signal, held until VDDP is back, drives the isolation
       and every clamp.
     - Open.
   * - G5
     - Q is not low after the wake-up.
     - moderate
     - The always-on signal resets the output latch's internal node.
     - Open.

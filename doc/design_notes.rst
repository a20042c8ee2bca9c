Design notes
============

Each failure met while designing the macro, with its cause and its fix.
Figures name the run that gave them. All come from schematic simulation.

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
takes 13 s. The standby bench writes that line into its own
``.spiceinit``; signoff's runs have it already.

The first load of the kit's 4,000 device instances costs 110 to 200 s
before the first timepoint, and a timepoint costs about 0.2 s. In a
70 ns run at tt (two writes, three reads), ``reltol=1e-4`` took 1,215
points and ``reltol=1e-3`` 468 points, and the worst access differed by
3 % (2.513 ns against 2.586 ns, before the chain fix). The whole-macro
benches use the default ``reltol`` with ``bypass=1`` so that the pattern
bench fits 30 minutes on one thread, and a 5 ns step cap so that the 1 us
stops cost a few hundred points.

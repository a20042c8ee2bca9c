* bittle write margin by wordline ramp
.include ../spice/bittle_bitcell.spice
.include ../spice/bittle_tail.spice
.include ../spice/bittle_precharge.spice
.include ../spice/bittle_wdrv.spice

.param vdd=1.62

* wordline ramp
* a slow transient ramp stands in for a dc sweep because it keeps the cell's state and writes
* both data into the same mismatch sample. at 20 us it flips within 1 mV of a dc sweep.
.param ramp=20u
.param edge=1n
.param first=50n
.param second={first + ramp + 200n}
.param tstop={second + ramp + 100n}

* supplies and controls
* precharge, write 1 on the first ramp, precharge again, write 0 on the second ramp
vdda vdda 0 {vdd}
vxwl xwl 0 {vdd}
vrwl rwl 0 0
vpchb pchb 0 pwl(0 0 10n 0 {10n + edge} {vdd}
+ {first + ramp + 100n} {vdd} {first + ramp + 100n + edge} 0
+ {first + ramp + 130n} 0 {first + ramp + 130n + edge} {vdd})
vwde wde 0 pwl(0 0 20n 0 {20n + edge} {vdd}
+ {first + ramp + 90n} {vdd} {first + ramp + 90n + edge} 0
+ {first + ramp + 160n} 0 {first + ramp + 160n + edge} {vdd})
vd d 0 pwl(0 {vdd} {first + ramp + 110n} {vdd} {first + ramp + 110n + edge} 0)
vwwl wwl 0 pwl(0 0 {first} 0 {first + ramp} {vdd} {first + ramp + 50n} {vdd} {first + ramp + 50n + edge} 0
+ {second} 0 {second + ramp} {vdd})

* cell, tail, precharge and write driver
xcell bl blb wwl rwl vdda vssv 0 bittle_bitcell
xtail vssv xwl 0 bittle_tail
xprecharge bl blb pchb vdda bittle_precharge
xdriver bl blb d wde vdda vdda 0 bittle_wdrv
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* flip points
* a cell that never flips fails its measure, and the run with it
.meas tran write1_wwl find v(wwl) when v(xcell.q)={vdd/2} rise=1
.meas tran write0_wwl find v(wwl) when v(xcell.q)={vdd/2} fall=1
.meas tran write1_margin_mv param='1000 * (vdd - write1_wwl)'
.meas tran write0_margin_mv param='1000 * (vdd - write0_wwl)'
.meas tran margin_mv param='min(write1_margin_mv, write0_margin_mv)'

* steps capped at 10 ns keep the wordline within 1 mV of each crossing
.save v(wwl) v(xcell.q) v(xcell.qb) v(bl) v(blb)
.tran 10n {tstop}

.end

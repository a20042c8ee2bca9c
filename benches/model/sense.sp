BITTLE model: sense amplifier and output stage against the bitline split

* splits, and a straight ramp of SAE with the 10 to 90 % time of the chain block's
.param split1=0.1 split2=0.15 split3=0.2 split4=0.3 split5=0.4 split6=0.6 split7=0.8
.param ramp=0.17n

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* SAE
vsae sae 0 pwl(0 0 {1e-9 - ramp / 2} 0 {1e-9 + ramp / 2} {vdd})

* an amplifier and output stage on bitlines held at bl and blb, Q loaded as in the fixture
.subckt sense_copy SAE OUT OUTB Q VDD VBENCH bl=1.8 blb=1.8
vbl bl_level 0 {bl}
vblb blb_level 0 {blb}
xsa bl_level blb_level SAE OUT OUTB VDD 0 bittle_sa
xdo OUT OUTB Q VDD 0 bittle_dout
xload Q 0 0 VBENCH VBENCH qn sky130_fd_sc_hd__inv_2
cwire Q 0 10f
.ends sense_copy

* a copy for each split with Q rising (r) and falling (f), its output latch starting opposite to the read
xr1 sae out_r1 outb_r1 q_r1 vdd vbench sense_copy bl={vdd} blb={vdd - split1}
xr2 sae out_r2 outb_r2 q_r2 vdd vbench sense_copy bl={vdd} blb={vdd - split2}
xr3 sae out_r3 outb_r3 q_r3 vdd vbench sense_copy bl={vdd} blb={vdd - split3}
xr4 sae out_r4 outb_r4 q_r4 vdd vbench sense_copy bl={vdd} blb={vdd - split4}
xr5 sae out_r5 outb_r5 q_r5 vdd vbench sense_copy bl={vdd} blb={vdd - split5}
xr6 sae out_r6 outb_r6 q_r6 vdd vbench sense_copy bl={vdd} blb={vdd - split6}
xr7 sae out_r7 outb_r7 q_r7 vdd vbench sense_copy bl={vdd} blb={vdd - split7}
xf1 sae out_f1 outb_f1 q_f1 vdd vbench sense_copy bl={vdd - split1} blb={vdd}
xf2 sae out_f2 outb_f2 q_f2 vdd vbench sense_copy bl={vdd - split2} blb={vdd}
xf3 sae out_f3 outb_f3 q_f3 vdd vbench sense_copy bl={vdd - split3} blb={vdd}
xf4 sae out_f4 outb_f4 q_f4 vdd vbench sense_copy bl={vdd - split4} blb={vdd}
xf5 sae out_f5 outb_f5 q_f5 vdd vbench sense_copy bl={vdd - split5} blb={vdd}
xf6 sae out_f6 outb_f6 q_f6 vdd vbench sense_copy bl={vdd - split6} blb={vdd}
xf7 sae out_f7 outb_f7 q_f7 vdd vbench sense_copy bl={vdd - split7} blb={vdd}
.ic v(xr1.xdo.holdb)={vdd} v(xr2.xdo.holdb)={vdd} v(xr3.xdo.holdb)={vdd} v(xr4.xdo.holdb)={vdd}
.ic v(xr5.xdo.holdb)={vdd} v(xr6.xdo.holdb)={vdd} v(xr7.xdo.holdb)={vdd}
.ic v(xf1.xdo.hold)={vdd} v(xf2.xdo.hold)={vdd} v(xf3.xdo.hold)={vdd} v(xf4.xdo.hold)={vdd}
.ic v(xf5.xdo.hold)={vdd} v(xf6.xdo.hold)={vdd} v(xf7.xdo.hold)={vdd}

* a coarse step with a tight tolerance, which resolves a delay to 0.3 %
.options reltol=1e-4

.control
set num_threads=1
save v(sae) v(out_r1) v(q_r1) v(out_r2) v(q_r2) v(out_r3) v(q_r3) v(out_r4) v(q_r4) v(out_r5) v(q_r5) v(out_r6) v(q_r6) v(out_r7) v(q_r7)
save v(outb_f1) v(q_f1) v(outb_f2) v(q_f2) v(outb_f3) v(q_f3) v(outb_f4) v(q_f4) v(outb_f5) v(q_f5) v(outb_f6) v(q_f6) v(outb_f7) v(q_f7)
tran 0.1n 4n
set wr_singlescale
set wr_vecnames
wrdata sense.dat v(sae) v(out_r1) v(q_r1) v(out_r2) v(q_r2) v(out_r3) v(q_r3) v(out_r4) v(q_r4) v(out_r5) v(q_r5) v(out_r6) v(q_r6) v(out_r7) v(q_r7) v(outb_f1) v(q_f1) v(outb_f2) v(q_f2) v(outb_f3) v(q_f3) v(outb_f4) v(q_f4) v(outb_f5) v(q_f5) v(outb_f6) v(q_f6) v(outb_f7) v(q_f7)
.endc
.end

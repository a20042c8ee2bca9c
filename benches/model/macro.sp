BITTLE model: the whole macro through the model's schedule, from the cells' .ic start

.include spice/bittle_array.spice
.include spice/bittle_column.spice
.include spice/bittle.spice
.include benches/macro_fixture.spice
* the schedule's sources, the cells' .ic start and the analysis
.include benches/model.stim.spice

* the pattern testbench's default reltol reads the access 2 % late at tt, and this one within 0.1 % of reltol=1e-5
.options bypass=1 reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae)
save v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
save v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
.endc

* every storage node 1 ns before the first edge, printed after the run
.include benches/cells_start.spice
.end

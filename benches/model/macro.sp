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
save v(xdut.xcol0.xsa.sense) v(xdut.xcol0.xsa.senseb) v(xdut.xcol0.xsa.en) v(xdut.xcol1.xsa.sense) v(xdut.xcol1.xsa.senseb) v(xdut.xcol1.xsa.en) v(xdut.xcol2.xsa.sense) v(xdut.xcol2.xsa.senseb) v(xdut.xcol2.xsa.en) v(xdut.xcol3.xsa.sense) v(xdut.xcol3.xsa.senseb) v(xdut.xcol3.xsa.en)
save v(xdut.xcol4.xsa.sense) v(xdut.xcol4.xsa.senseb) v(xdut.xcol4.xsa.en) v(xdut.xcol5.xsa.sense) v(xdut.xcol5.xsa.senseb) v(xdut.xcol5.xsa.en) v(xdut.xcol6.xsa.sense) v(xdut.xcol6.xsa.senseb) v(xdut.xcol6.xsa.en) v(xdut.xcol7.xsa.sense) v(xdut.xcol7.xsa.senseb) v(xdut.xcol7.xsa.en)
save v(xdut.xcol8.xsa.sense) v(xdut.xcol8.xsa.senseb) v(xdut.xcol8.xsa.en) v(xdut.xcol9.xsa.sense) v(xdut.xcol9.xsa.senseb) v(xdut.xcol9.xsa.en) v(xdut.xcol10.xsa.sense) v(xdut.xcol10.xsa.senseb) v(xdut.xcol10.xsa.en) v(xdut.xcol11.xsa.sense) v(xdut.xcol11.xsa.senseb) v(xdut.xcol11.xsa.en)
save v(xdut.xcol12.xsa.sense) v(xdut.xcol12.xsa.senseb) v(xdut.xcol12.xsa.en) v(xdut.xcol13.xsa.sense) v(xdut.xcol13.xsa.senseb) v(xdut.xcol13.xsa.en) v(xdut.xcol14.xsa.sense) v(xdut.xcol14.xsa.senseb) v(xdut.xcol14.xsa.en) v(xdut.xcol15.xsa.sense) v(xdut.xcol15.xsa.senseb) v(xdut.xcol15.xsa.en)
run
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.xcol0.xsa.sense) v(xdut.xcol0.xsa.senseb) v(xdut.xcol0.xsa.en) v(xdut.xcol1.xsa.sense) v(xdut.xcol1.xsa.senseb) v(xdut.xcol1.xsa.en) v(xdut.xcol2.xsa.sense) v(xdut.xcol2.xsa.senseb) v(xdut.xcol2.xsa.en) v(xdut.xcol3.xsa.sense) v(xdut.xcol3.xsa.senseb) v(xdut.xcol3.xsa.en) v(xdut.xcol4.xsa.sense) v(xdut.xcol4.xsa.senseb) v(xdut.xcol4.xsa.en) v(xdut.xcol5.xsa.sense) v(xdut.xcol5.xsa.senseb) v(xdut.xcol5.xsa.en) v(xdut.xcol6.xsa.sense) v(xdut.xcol6.xsa.senseb) v(xdut.xcol6.xsa.en) v(xdut.xcol7.xsa.sense) v(xdut.xcol7.xsa.senseb) v(xdut.xcol7.xsa.en) v(xdut.xcol8.xsa.sense) v(xdut.xcol8.xsa.senseb) v(xdut.xcol8.xsa.en) v(xdut.xcol9.xsa.sense) v(xdut.xcol9.xsa.senseb) v(xdut.xcol9.xsa.en) v(xdut.xcol10.xsa.sense) v(xdut.xcol10.xsa.senseb) v(xdut.xcol10.xsa.en) v(xdut.xcol11.xsa.sense) v(xdut.xcol11.xsa.senseb) v(xdut.xcol11.xsa.en) v(xdut.xcol12.xsa.sense) v(xdut.xcol12.xsa.senseb) v(xdut.xcol12.xsa.en) v(xdut.xcol13.xsa.sense) v(xdut.xcol13.xsa.senseb) v(xdut.xcol13.xsa.en) v(xdut.xcol14.xsa.sense) v(xdut.xcol14.xsa.senseb) v(xdut.xcol14.xsa.en) v(xdut.xcol15.xsa.sense) v(xdut.xcol15.xsa.senseb) v(xdut.xcol15.xsa.en)
.endc

* every storage node 1 ns before the first edge, printed after the run
.include benches/cells_start.spice
.end

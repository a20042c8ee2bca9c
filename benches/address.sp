BITTLE address: each word holds its own address as a one-hot word, so every row and column differs

* write 1 << address to words 0 to 15, then read words 0 to 15, as benches/address.schedule.csv lists;
* an address bit or a data bit that is lost or swapped shows as bit errors
.include spice/bittle_tile.spice
.include spice/bittle_array.spice
.include spice/bittle_column.spice
.include spice/bittle.spice
.include benches/macro_fixture.spice
.include benches/cells_zero.nodeset.spice
.include benches/address.stim.spice

* default reltol with bypass: against reltol=1e-4 a short run at tt moved the access 3 % for 2.6 times fewer points
.options bypass=1

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata address.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vdda)
.endc
.end

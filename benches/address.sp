BITTLE address: each word holds its own address as a one-hot word, so every row and column differs

* write 1 << address to words 0 to 15, then read words 0 to 15, as benches/address.schedule.csv lists;
* an address bit or a data bit that is lost or swapped shows as bit errors
.include spice/bittle_tile.spice
.include spice/bittle_array.spice
.include spice/bittle_column.spice
.include spice/bittle.spice
.include benches/macro_fixture.spice
.include benches/cells_zero.ic.spice
.include benches/address.stim.spice

* default reltol with bypass: against reltol=1e-4 a short run at tt moved the access 3 % for 2.6 times fewer points
.options bypass=1

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vdda) i(vpin_clk) i(vpin_cen) i(vpin_wen) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_d0) i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_d8) i(vpin_d9) i(vpin_d10) i(vpin_d11) i(vpin_d12) i(vpin_d13) i(vpin_d14) i(vpin_d15)
run
set wr_singlescale
set wr_vecnames
wrdata address.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vdda) i(vpin_clk) i(vpin_cen) i(vpin_wen) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_d0) i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_d8) i(vpin_d9) i(vpin_d10) i(vpin_d11) i(vpin_d12) i(vpin_d13) i(vpin_d14) i(vpin_d15)
.endc

* every storage node at the operating point, printed after the run
.include benches/cells_start.spice
.end

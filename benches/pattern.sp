BITTLE pattern: checkerboard and its inverse written, held 1 us with the tails off, read back

* the sequence, written out in benches/pattern.schedule.csv:
* write words 0 to 15, read word 15, stop 1 us with CLK low and CEN high, read words 0 to 15,
* then the same with the inverse, so that every read toggles every Q
.include spice/bittle_tile.spice
.include spice/bittle_array.spice
.include spice/bittle_column.spice
.include spice/bittle.spice
.include benches/macro_fixture.spice
.include benches/cells_zero.ic.spice
.include benches/pattern.stim.spice

* gear at reltol=1e-4, so that the read energy has converged: the trapezoidal rule at the default reltol gave
* the worst read at tt 0.30 pJ lower on the same circuit. The trapezoidal rule at reltol=1e-4 with a 0.2 ns step
* cap must agree within 1 % (make read-energy-convergence); in a scratch deck of 11 reads, bypass and the step
* cap moved the worst read by less than 1 fJ at this reltol
.options method=gear reltol=1e-4 bypass=1

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vdda) i(vpin_clk) i(vpin_cen) i(vpin_wen) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_d0) i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_d8) i(vpin_d9) i(vpin_d10) i(vpin_d11) i(vpin_d12) i(vpin_d13) i(vpin_d14) i(vpin_d15)
save v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
* word 0's row and bit 0's column, for the datasheet's read and write waveforms
save v(xdut.sae) v(xdut.rwl0) v(xdut.wwl0) v(xdut.xwl0) v(xdut.xarray.vssv0) v(xdut.xarray.xt0_0.xc0_0_q) v(xdut.xarray.xt0_0.xc0_0_qb)
run
set wr_singlescale
set wr_vecnames
wrdata pattern_nodes.dat v(clk) v(xdut.sae) v(xdut.rwl0) v(xdut.wwl0) v(xdut.xwl0) v(xdut.bl0) v(xdut.blb0) v(xdut.xarray.vssv0) v(xdut.xarray.xt0_0.xc0_0_q) v(xdut.xarray.xt0_0.xc0_0_qb) v(q0)
wrdata pattern.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vdda) i(vpin_clk) i(vpin_cen) i(vpin_wen) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_d0) i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_d8) i(vpin_d9) i(vpin_d10) i(vpin_d11) i(vpin_d12) i(vpin_d13) i(vpin_d14) i(vpin_d15)

* lowest bitline over the run, for the undershoot below ground
let bitline_low = 10
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = vecmin(v(xdut.bl$column))
  if low < bitline_low
    let bitline_low = low
  end
  let low = vecmin(v(xdut.blb$column))
  if low < bitline_low
    let bitline_low = low
  end
end
let bitline_min_mv = bitline_low * 1000
print bitline_min_mv
.endc

* every storage node at the operating point, printed after the run
.include benches/cells_start.spice
.end

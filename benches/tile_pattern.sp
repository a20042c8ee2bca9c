BITTLE tile pattern: the extracted tile written with a checkerboard and its inverse, held 1 us with the tails off, read back

* the sequence, written out in benches/tile_pattern.schedule.csv:
* write rows 0 to 3, read row 3, stop 1 us with CLK low and CEN high, read rows 0 to 3,
* then the same with the inverse, so that every read toggles every Q
.include spice/bittle_latch.spice
.include spice/bittle_timing.spice
.include spice/bittle_decoder.spice
.include spice/bittle_rowdrv.spice
.include spice/bittle_precharge.spice
.include spice/bittle_wdrv.spice
.include spice/bittle_sa.spice
.include spice/bittle_dout.spice
.include spice/bittle_column.spice
.include benches/tile_pattern.stim.spice

.options bypass=1

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* input buffers
xbuf_clk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
xbuf_cen cen_in 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbuf_wen wen_in 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuf_a0 a0_in 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_in 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_in 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_in 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_in 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_in 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_in 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_in 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2

* input latches and timing
xla0 a0 clk al0 abl0 vdd 0 bittle_latch
xla1 a1 clk al1 abl1 vdd 0 bittle_latch
xla2 a2 clk al2 abl2 vdd 0 bittle_latch
xla3 a3 clk al3 abl3 vdd 0 bittle_latch
xlcen cen clk cen_l cenb_l vdd 0 bittle_latch
xlwen wen clk wen_l wenb_l vdd 0 bittle_latch
xtiming clk cen_l wen_l pchb wlen rden sae wde vdd 0 bittle_timing

* decoder and the row drivers of rows 0 to 3
xdecoder al0 al1 al2 al3 abl0 abl1 abl2 abl3 wlen rden wen_l
+ reb0 reb1 reb2 reb3 reb4 reb5 reb6 reb7 reb8 reb9 reb10 reb11 reb12 reb13 reb14 reb15
+ web0 web1 web2 web3 web4 web5 web6 web7 web8 web9 web10 web11 web12 web13 web14 web15 vdd 0 bittle_decoder
xrow0 reb0 web0 rwl0 wwl0 xwl0 vdd 0 bittle_rowdrv
xrow1 reb1 web1 rwl1 wwl1 xwl1 vdd 0 bittle_rowdrv
xrow2 reb2 web2 rwl2 wwl2 xwl2 vdd 0 bittle_rowdrv
xrow3 reb3 web3 rwl3 wwl3 xwl3 vdd 0 bittle_rowdrv

* extracted tile
xtile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 xwl0 xwl1 xwl2 xwl3
+ vssv0 vssv1 vssv2 vssv3 vdda 0 bittle_tile

* columns
xcol0 bl0 blb0 pchb wde sae clk d0 q0 vdd vdda 0 bittle_column
xcol1 bl1 blb1 pchb wde sae clk d1 q1 vdd vdda 0 bittle_column
xcol2 bl2 blb2 pchb wde sae clk d2 q2 vdd vdda 0 bittle_column
xcol3 bl3 blb3 pchb wde sae clk d3 q3 vdd vdda 0 bittle_column

* output loads
xload0 q0 0 0 vbench vbench qn0 sky130_fd_sc_hd__inv_2
cwire0 q0 0 10f
xload1 q1 0 0 vbench vbench qn1 sky130_fd_sc_hd__inv_2
cwire1 q1 0 10f
xload2 q2 0 0 vbench vbench qn2 sky130_fd_sc_hd__inv_2
cwire2 q2 0 10f
xload3 q3 0 0 vbench vbench qn3 sky130_fd_sc_hd__inv_2
cwire3 q3 0 10f

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(vssv0) v(vssv1) v(vssv2) v(vssv3)
run
set wr_singlescale
set wr_vecnames
wrdata tile_pattern.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(vssv0) v(vssv1) v(vssv2) v(vssv3)
.endc

* every storage node held 0 by .ic in the operating point and written out after the run.
* With .nodeset alone the operating point at sf, -40 C falls back to gmin stepping and leaves every cell metastable.
.include benches/tile_pattern.start.spice
.end

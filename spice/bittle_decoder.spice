* bittle_decoder: static 4-to-16 row decoder, one read and one write enable per row
.subckt bittle_decoder A0 A1 A2 A3 AB0 AB1 AB2 AB3 WLEN RDEN WEN_L
+ REB0 REB1 REB2 REB3 REB4 REB5 REB6 REB7 REB8 REB9 REB10 REB11 REB12 REB13 REB14 REB15
+ WEB0 WEB1 WEB2 WEB3 WEB4 WEB5 WEB6 WEB7 WEB8 WEB9 WEB10 WEB11 WEB12 WEB13 WEB14 WEB15
+ VDD VSS

* predecoders, settled while CLK is low
xpl0 AB0 AB1 pl0 VDD VSS bittle_decoder_and2
xpl1 A0 AB1 pl1 VDD VSS bittle_decoder_and2
xpl2 AB0 A1 pl2 VDD VSS bittle_decoder_and2
xpl3 A0 A1 pl3 VDD VSS bittle_decoder_and2
xph0 AB2 AB3 ph0 VDD VSS bittle_decoder_and2
xph1 A2 AB3 ph1 VDD VSS bittle_decoder_and2
xph2 AB2 A3 ph2 VDD VSS bittle_decoder_and2
xph3 A2 A3 ph3 VDD VSS bittle_decoder_and2

* write enable; the read enable comes from the timing block
* off in standby on a read: l=0.25, since wr settles in the low phase
xwnp wr WEN_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xwnn wr WEN_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xenw WLEN wr wlenw VDD VSS bittle_decoder_and2

* wire loads
* each line runs along the 16 rows' final gates, 45.8 um of drawn tiles and 10 um from its driver, at 0.2 fF/um
cwire_pl0 pl0 VSS 11.2f
cwire_pl1 pl1 VSS 11.2f
cwire_pl2 pl2 VSS 11.2f
cwire_pl3 pl3 VSS 11.2f
cwire_ph0 ph0 VSS 11.2f
cwire_ph1 ph1 VSS 11.2f
cwire_ph2 ph2 VSS 11.2f
cwire_ph3 ph3 VSS 11.2f
cwire_rden RDEN VSS 11.2f
cwire_wlenw wlenw VSS 11.2f

* final gates
xr0 pl0 ph0 RDEN REB0 VDD VSS bittle_decoder_nand3
xr1 pl1 ph0 RDEN REB1 VDD VSS bittle_decoder_nand3
xr2 pl2 ph0 RDEN REB2 VDD VSS bittle_decoder_nand3
xr3 pl3 ph0 RDEN REB3 VDD VSS bittle_decoder_nand3
xr4 pl0 ph1 RDEN REB4 VDD VSS bittle_decoder_nand3
xr5 pl1 ph1 RDEN REB5 VDD VSS bittle_decoder_nand3
xr6 pl2 ph1 RDEN REB6 VDD VSS bittle_decoder_nand3
xr7 pl3 ph1 RDEN REB7 VDD VSS bittle_decoder_nand3
xr8 pl0 ph2 RDEN REB8 VDD VSS bittle_decoder_nand3
xr9 pl1 ph2 RDEN REB9 VDD VSS bittle_decoder_nand3
xr10 pl2 ph2 RDEN REB10 VDD VSS bittle_decoder_nand3
xr11 pl3 ph2 RDEN REB11 VDD VSS bittle_decoder_nand3
xr12 pl0 ph3 RDEN REB12 VDD VSS bittle_decoder_nand3
xr13 pl1 ph3 RDEN REB13 VDD VSS bittle_decoder_nand3
xr14 pl2 ph3 RDEN REB14 VDD VSS bittle_decoder_nand3
xr15 pl3 ph3 RDEN REB15 VDD VSS bittle_decoder_nand3
xw0 pl0 ph0 wlenw WEB0 VDD VSS bittle_decoder_nand3
xw1 pl1 ph0 wlenw WEB1 VDD VSS bittle_decoder_nand3
xw2 pl2 ph0 wlenw WEB2 VDD VSS bittle_decoder_nand3
xw3 pl3 ph0 wlenw WEB3 VDD VSS bittle_decoder_nand3
xw4 pl0 ph1 wlenw WEB4 VDD VSS bittle_decoder_nand3
xw5 pl1 ph1 wlenw WEB5 VDD VSS bittle_decoder_nand3
xw6 pl2 ph1 wlenw WEB6 VDD VSS bittle_decoder_nand3
xw7 pl3 ph1 wlenw WEB7 VDD VSS bittle_decoder_nand3
xw8 pl0 ph2 wlenw WEB8 VDD VSS bittle_decoder_nand3
xw9 pl1 ph2 wlenw WEB9 VDD VSS bittle_decoder_nand3
xw10 pl2 ph2 wlenw WEB10 VDD VSS bittle_decoder_nand3
xw11 pl3 ph2 wlenw WEB11 VDD VSS bittle_decoder_nand3
xw12 pl0 ph3 wlenw WEB12 VDD VSS bittle_decoder_nand3
xw13 pl1 ph3 wlenw WEB13 VDD VSS bittle_decoder_nand3
xw14 pl2 ph3 wlenw WEB14 VDD VSS bittle_decoder_nand3
xw15 pl3 ph3 wlenw WEB15 VDD VSS bittle_decoder_nand3
.ends bittle_decoder

* and2 as nand2 and inverter
* each output drives eight final-gate inputs, about 20 um of gate
.subckt bittle_decoder_and2 A B Y VDD VSS
* both off where a predecoder's output is high: l=0.20 for leakage
xpa nb A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xpb nb B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xna nb A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2268 pd=0.28 ps=2.22
* off where the output is low, the enables' in standby: l=0.18 for leakage, 4.0 wide for the drive of 3.0/0.15
xyp Y nb VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.18 ad=1.0800 as=1.0800 pd=8.54 ps=8.54
xyn Y nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.4050 pd=3.54 ps=3.54
.ends bittle_decoder_and2

* final gate, drives one wordline driver and the row's xnor
.subckt bittle_decoder_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
* the enable's pull-up ends the wordline: 2.5 wide, so that it follows its enable within about 0.1 ns
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.6750 as=0.6750 pd=5.54 ps=5.54
xna Y C n1 VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.2100 pd=3.54 ps=0.28
xnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.2100 as=0.2100 pd=0.28 ps=0.28
xnc n2 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.2100 as=0.4050 pd=0.28 ps=3.54
.ends bittle_decoder_nand3

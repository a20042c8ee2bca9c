* the sense amplifier and output latch of the first two landings (commit ed755d7), renamed, kept to compare
* the present amplifier with them in benches/sense_offset.sp
* landed_sa: strongarm latch on the bitlines, OUTB falls when BL is above BLB
.subckt landed_sa BL BLB SAE OUT OUTB VDD VSS

* clocked tail
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54

* input pair
* 2.0 x 0.5 each, 1 um2 of gate against threshold mismatch
xinl sl BL tail VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 ad=0.2800 as=0.2800 pd=0.28 ps=0.28
xinr sr BLB tail VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 ad=0.2800 as=0.2800 pd=0.28 ps=0.28

* regenerative pair
xnl OUTB OUT sl VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.1400 pd=2.54 ps=0.28
xnr OUT OUTB sr VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.1400 pd=2.54 ps=0.28
xpl OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xpr OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54

* reset while SAE is low
xrol OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xror OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xrsl sl SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrsr sr SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends landed_sa

* landed_dout: nand set-reset latch on the sense outputs, and the Q driver
.subckt landed_dout OUT OUTB Q VDD VSS

* set-reset latch, holds while both sense outputs are high
* both pull-ups of the low side are off in standby
* set and reset pull-ups: l=0.18 for leakage, 1.0 wide for 80 % of the drive of 0.84/0.15
* feedback pull-ups only hold a node: l=0.20 for leakage, narrow to load the set and reset edges less
xsp1 hold OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xsp2 hold holdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xsn1 hold OUTB s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xsn2 s1 holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2268 pd=0.28 ps=2.22
xrp1 holdb OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xrp2 holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrn1 holdb OUT r1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xrn2 r1 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2268 pd=0.28 ps=2.22

* output driver
* a kit inv_2 and 10 fF of wire on Q
* pull-ups off in standby, xd1p for a high Q and xd2p for a low one: l=0.18 for leakage, widths kept for read energy
xd1p qi hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xd1n qi hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xd2p Q qi VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.18 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xd2n Q qi VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
.ends landed_dout

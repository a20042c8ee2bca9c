* bittle_sa: strongarm latch on the bitlines, OUTB falls when BL is above BLB
.subckt bittle_sa BL BLB SAE OUT OUTB VDD VSS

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
.ends bittle_sa

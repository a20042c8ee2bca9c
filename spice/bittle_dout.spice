* bittle_dout: nor set-reset latch on the rising sense outputs, and the Q driver
.subckt bittle_dout OUT OUTB Q VDD VSS

* set-reset latch, holds while both sense outputs are low
* each sense output's pmos sits at the top of its stack; the stacked pull-ups, one of each off in standby,
* are l=0.18 for leakage
xsp1 sm OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xsp2 holdb hold sm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1176 as=0.2268 pd=0.28 ps=2.22
xsn1 holdb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
* feedback pull-downs only hold a node, so they are narrow to load the set and reset edges less
xsn2 holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrp1 rm OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xrp2 hold holdb rm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1176 as=0.2268 pd=0.28 ps=2.22
xrn1 hold OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xrn2 hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* output driver
* a kit inv_2 and 10 fF of wire on Q
* pull-ups off in standby, xd1p for a high Q and xd2p for a low one: l=0.18 for leakage, widths kept for read energy
xd1p qi hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xd1n qi hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xd2p Q qi VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.18 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xd2n Q qi VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
.ends bittle_dout

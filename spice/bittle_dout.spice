* bittle_dout: set-reset latch on the rising sense outputs, and the Q driver
.subckt bittle_dout OUT OUTB Q VDD VSS

* set and reset
* OUT pulls holdb low and OUTB pulls hold low, each through one nmos, so that Q rises two stages after OUT;
* a nor latch with stacked pull-ups took four
xsn holdb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.4050 pd=3.54 ps=3.54
xrn hold OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.4050 pd=3.54 ps=3.54

* latch, holds while both sense outputs are low
* pull-ups weak enough for the set and reset devices to win, one of them off in standby: l=0.18 for leakage
xhp hold holdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xhn hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xbp holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xbn holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* output driver, Q = not holdb
* a kit inv_2 and 10 fF of wire on Q
* the pull-up is off in standby for a low Q: l=0.18 for leakage
xd2p Q holdb VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.18 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xd2n Q holdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
.ends bittle_dout

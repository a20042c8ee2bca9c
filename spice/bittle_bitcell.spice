* bittle_bitcell: read-decoupled 10t cell, drivers and read stacks on vssv
.subckt bittle_bitcell BL BLB WWL RWL VDDA VSSV VSS

* storage core
* pull-ups long and narrow: weak against the access devices for write margin at fs, low standby leakage
xpul q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1344 as=0.1680 pd=1.48 ps=1.22
xpur qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1344 as=0.1680 pd=1.48 ps=1.22
* pull-downs at l=0.30 for a threshold sigma near 25 mV, hold snm with 3 sigma
xpdl q qb VSSV VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.30 ad=0.1550 as=0.1870 pd=1.235 ps=1.78
xpdr qb q VSSV VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.30 ad=0.1550 as=0.1870 pd=1.235 ps=1.78

* write access
* wide against the long pull-ups, so a write flips the cell at fs with the wordline well below vdd
xaxl BL WWL q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1550 pd=2.21 ps=1.235
xaxr BLB WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1550 pd=2.21 ps=1.235

* read stacks
* a stored 0 (qb high) discharges bl; 0.84 wide for the bitline split at fs hot
xrwl BL RWL rl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1659 pd=2.21 ps=1.235
xrdl rl qb VSSV VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1659 as=0.4116 pd=1.235 ps=2.66
xrwr BLB RWL rr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1659 pd=2.21 ps=1.235
xrdr rr q VSSV VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1659 as=0.4116 pd=1.235 ps=2.66
.ends bittle_bitcell

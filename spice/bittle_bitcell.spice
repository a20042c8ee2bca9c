* bittle_bitcell: read-decoupled 10t cell, drivers and read stacks on vssv
.subckt bittle_bitcell BL BLB WWL RWL VDDA VSSV VSS

* storage core
* pull-ups long and narrow: weak against the access devices for write margin at fs, low standby leakage
xpul q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1134 as=0.0588 pd=1.38 ps=0.70
xpur qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1134 as=0.0588 pd=1.38 ps=0.70
* pull-downs at l=0.30 for a threshold sigma near 25 mV, hold snm with 3 sigma
xpdl q qb VSSV VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.30 ad=0.0770 as=0.0770 pd=0.83 ps=0.83
xpdr qb q VSSV VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.30 ad=0.0770 as=0.0770 pd=0.83 ps=0.83

* write access
* wide against the long pull-ups, so a write flips the cell at fs with the wordline well below vdd
xaxl BL WWL q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
xaxr BLB WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12

* read stacks
* a stored 0 (qb high) discharges bl; 0.84 wide for the bitline split at fs hot
xrwl BL RWL rl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0588 pd=1.12 ps=0.14
xrdl rl qb VSSV VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0588 as=0.1176 pd=0.14 ps=1.12
xrwr BLB RWL rr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0588 pd=1.12 ps=0.14
xrdr rr q VSSV VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0588 as=0.1176 pd=0.14 ps=1.12
.ends bittle_bitcell

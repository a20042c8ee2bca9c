* bittle_tail: one row tail and its standby clamp, one per row per tile
.subckt bittle_tail VSSV XWL VSS

* tail: carries the read current of its four columns
xtail VSSV XWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.7950 as=0.7950 pd=6.53 ps=6.53

* clamp: diode-connected, bounds standby vssv where the pull-ups leak most (fs, 85 C)
xclamp VSSV VSSV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
.ends bittle_tail

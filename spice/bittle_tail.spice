* bittle_tail: one row tail and its standby clamp, one per row per tile
.subckt bittle_tail VSSV XWL VSS

* tail: carries the read current of its four columns
xtail VSSV XWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.4050 as=0.4050 pd=6.54 ps=6.54

* clamp: diode-connected, bounds standby vssv where the pull-ups leak most (fs, 85 C)
xclamp VSSV VSSV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.0588 as=0.0588 pd=1.12 ps=1.12
.ends bittle_tail

* bittle_wdrv: write driver with stacked pull-downs and bitline keepers
.subckt bittle_wdrv BL BLB D WDE VDDA VDD VSS

* data complement
* off in standby for a 1: l=0.20 for leakage, db settles in the low phase
xdbp db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xdbn db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* pull-downs, data over write pulse
* 2.0 wide: pulls a bitline through the cell's access against its pull-up in a fraction of the pulse
xbld BL db nl VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.2700 as=0.1400 pd=4.54 ps=0.14
xble nl WDE VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.1400 as=0.2700 pd=0.14 ps=4.54
xblbd BLB D nr VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.2700 as=0.1400 pd=4.54 ps=0.14
xblbe nr WDE VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.1400 as=0.2700 pd=0.14 ps=4.54

* keepers
* hold the undriven bitline at vdda; narrow and long so the driven side wins easily
xkbl BL BLB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xkblb BLB BL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends bittle_wdrv

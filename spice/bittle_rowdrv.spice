* bittle_rowdrv: wordline drivers and the tail drive of one row
.subckt bittle_rowdrv REB WEB RWL WWL XWL VDD VSS

* wordline drivers
* 16 cells of wordline, 27 um of gate and about 40 um of wire
* pull-ups off in standby: l=0.18 for leakage, 5.0 wide for the drive of 4.0/0.15
xrwp RWL REB VDD VDD sky130_fd_pr__pfet_01v8 w=5.00 l=0.18 ad=1.3500 as=1.3500 pd=10.54 ps=10.54
* pull-down 3.0 wide, since the read wordline's fall stops the bitlines
xrwn RWL REB VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.8100 as=0.8100 pd=6.54 ps=6.54
xwwp WWL WEB VDD VDD sky130_fd_pr__pfet_01v8 w=5.00 l=0.18 ad=1.3500 as=1.3500 pd=10.54 ps=10.54
xwwn WWL WEB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54

* tail drive: static cmos xor of the wordlines
* aoi22 of RWL.WWL and REB.WEB, the driver inputs standing for the complements. It drives the tails itself,
* so XWL rises with RWL or WWL and not two stages after it, to keep the read stacks from lifting a floating vssv.
* pmos pairs 4.0 wide for four tails of 3 um and the xwl wire; nmos pairs 2.0 wide
xxn1 XWL RWL x1 VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.2800 pd=4.54 ps=0.28
xxn2 x1 WWL VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.2800 as=0.5400 pd=0.28 ps=4.54
xxn3 XWL REB x2 VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.2800 pd=4.54 ps=0.28
xxn4 x2 WEB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.2800 as=0.5400 pd=0.28 ps=4.54
xxp1 x3 RWL VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.0800 as=0.5600 pd=8.54 ps=0.28
xxp2 x3 WWL VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=0.5600 as=1.0800 pd=0.28 ps=8.54
* the enables' pair is off in standby: l=0.18 for leakage, 5.0 wide for the drive of 4.0/0.15
xxp3 XWL REB x3 VDD sky130_fd_pr__pfet_01v8 w=5.00 l=0.18 ad=1.3500 as=0.7000 pd=10.54 ps=0.28
xxp4 XWL WEB x3 VDD sky130_fd_pr__pfet_01v8 w=5.00 l=0.18 ad=0.7000 as=1.3500 pd=0.28 ps=10.54
.ends bittle_rowdrv

* bittle_rowdrv: wordline drivers and the tail drive of one row
.subckt bittle_rowdrv REB WEB RWL WWL XWL VDD VSS

* wordline drivers
* 16 cells of wordline, 27 um of gate and about 40 um of wire
xrwp RWL REB VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.0800 as=1.0800 pd=8.54 ps=8.54
xrwn RWL REB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xwwp WWL WEB VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.0800 as=1.0800 pd=8.54 ps=8.54
xwwn WWL WEB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54

* static cmos xnor of the wordlines
* aoi22 of RWL.WEB and REB.WWL, using the driver inputs as the complements
xxn1 xnor RWL x1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xxn2 x1 WEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2268 pd=0.28 ps=2.22
xxn3 xnor REB x2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.1176 pd=2.22 ps=0.28
xxn4 x2 WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2268 pd=0.28 ps=2.22
xxp1 x3 RWL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.1764 pd=3.06 ps=0.28
xxp2 x3 WEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3402 pd=0.28 ps=3.06
xxp3 xnor REB x3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.1764 pd=3.06 ps=0.28
xxp4 xnor WWL x3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3402 pd=0.28 ps=3.06

* tail driver
* four tails of 3 um and the xwl wire across the row
xtdp XWL xnor VDD VDD sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8100 as=0.8100 pd=6.54 ps=6.54
xtdn XWL xnor VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.4050 pd=3.54 ps=3.54
.ends bittle_rowdrv

* bittle_precharge: bitline precharge and equalize to vdda
.subckt bittle_precharge BL BLB PCHB VDDA

* restores a write's full bitline swing well within the low phase at sf, -40 C; narrow, since PCHB's gate load
* is charged in every cycle and a read's wordline ends early enough to leave the bitlines above mid-supply
xpbl BL PCHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.1350 as=0.1350 pd=2.27 ps=2.27
xpblb BLB PCHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.1350 as=0.1350 pd=2.27 ps=2.27

* equalizer
xpeq BL PCHB BLB VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=1.11 ps=1.11
.ends bittle_precharge

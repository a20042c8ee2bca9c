* bittle_precharge: bitline precharge and equalize to vdda
.subckt bittle_precharge BL BLB PCHB VDDA

* restores a full bitline swing within the low phase at sf, -40 C
xpbl BL PCHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.2025 as=0.2025 pd=3.27 ps=3.27
xpblb BLB PCHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.2025 as=0.2025 pd=3.27 ps=3.27

* equalizer
xpeq BL PCHB BLB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1134 as=0.1134 pd=1.95 ps=1.95
.ends bittle_precharge

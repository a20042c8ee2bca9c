* bittle_sa: latch sense amplifier coupled to the bitlines through pmos isolation, OUT rises when BL is above BLB
.subckt bittle_sa BL BLB SAE OUT OUTB VDD VDDA VSS

* isolation, open while SAE is low, so that the latch nodes follow the bitlines until SAE rises
* mismatch here hardly moves the offset, since they are off before the latch draws current
* the isolation devices and the latch pmos share a well on vdda, so that only gates cross from the bitlines
* into the vdd domain, whichever supply is up
xisl sense SAE BL VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xisr senseb SAE BLB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* latch
* the nmos pair's threshold mismatch is the offset: 1.5 x 0.5 for a threshold sigma of 4.7 mV, where l=0.15 gives 16 mV
xnl sense senseb tail VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.50 ad=0.4050 as=0.2100 pd=3.54 ps=0.28
xnr senseb sense tail VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.50 ad=0.4050 as=0.2100 pd=3.54 ps=0.28
* the pmos pair holds the winning node above the output gates' trip point on a slow decision near the offset,
* where 0.50 x 0.30 let it dip to 0.75 V at fs and both outputs rose
* off in standby: l=0.18 for leakage
xpl sense senseb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpr senseb sense VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* latch enable, two inverters after SAE, so that the isolation devices are off before the latch draws current
xe1p enb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xe1n enb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* off in standby: l=0.25 for leakage, 1.68 wide since it also feeds the output gates' pull-ups
xe2p en enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xe2n en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* off in standby: l=0.18 for leakage
xtail tail en VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.18 ad=0.2700 as=0.2700 pd=2.54 ps=2.54

* outputs, OUT = nor(senseb, enb) and OUTB = nor(sense, enb), low while the latch is disabled, so that a write's
* bitlines never reach the output latch
* gate-only loads on the latch nodes: a switch from a latch node to a load swayed the decision by its mismatch.
* both pull-ups are fed from en, which acts as their shared header, so the outputs are enabled with the tail and
* every decision starts at the same level on both sides; a header for each side kept a memory of the last
* decision, and a header on enb let both outputs rise before the tail was on
xoutp OUT senseb en VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xoutn OUT senseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutc OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutbp OUTB sense en VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xoutbn OUTB sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutbc OUTB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends bittle_sa

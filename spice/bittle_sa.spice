* bittle_sa: strongarm latch on the bitlines, OUT rises when BL is above BLB
.subckt bittle_sa BL BLB SAE OUT OUTB VDD VSS

* clocked tail
* narrow and long, so that the input pair runs at a small overdrive with the bitlines at the supply; a
* 1.0/0.15 switch put the pair deeper in triode and gave 15.4 mV of offset at tt against 12.5 mV
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* input pair, gates alone on the bitlines
* its threshold mismatch reaches the offset at a gain of about 1.3: 1.2 x 1.0 for 3.5 mV a device.
* 1.0 x 1.2 gave about the same offset and made a read draw 0.47 pJ more at tt
xinl di BL tail VSS sky130_fd_pr__nfet_01v8 w=1.20 l=1.00 ad=0.1680 as=0.1680 pd=0.28 ps=0.28
xinr dib BLB tail VSS sky130_fd_pr__nfet_01v8 w=1.20 l=1.00 ad=0.1680 as=0.1680 pd=0.28 ps=0.28

* regenerative pair
* the input pair is in triode once its drains fall below the supply less a threshold, so this pair's mismatch
* reaches the offset at a gain of about 1.6: 2.0 x 0.5 for 3.9 mV a device, where 1.0 x 0.15 gave 20 mV.
* 2.5 um wide cut the offset at ff by 0.9 mV and made a read draw 0.22 pJ more at tt
xnl senseb sense di VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 ad=0.5400 as=0.2800 pd=4.54 ps=0.28
xnr sense senseb dib VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 ad=0.5400 as=0.2800 pd=4.54 ps=0.28
* the pmos pair turns on while the split is still small at ff, where 0.42 x 0.18 added 7.2 mV of 15.0 mV.
* 0.84 x 0.30 cut more and made a read draw 0.40 pJ more at tt, while the length costs nothing there
xpl senseb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpr sense senseb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* reset while SAE is low, on all four nodes, so that every decision starts from the same levels
xrl senseb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrr sense SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrdl di SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrdr dib SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* outputs, low while the latch is reset, so that a write's bitlines never reach the output latch
* inverters are gate-only loads that do not follow the output latch's state
* off in standby: l=0.25 for leakage. at 0.64 wide the read drew 0.3 pJ more at tt
xoutp OUT senseb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xoutn OUT senseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutbp OUTB sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xoutbn OUTB sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends bittle_sa

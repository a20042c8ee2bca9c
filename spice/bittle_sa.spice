* bittle_sa: strongarm latch on the bitlines, OUT rises when BL is above BLB
.subckt bittle_sa BL BLB SAE OUT OUTB VDD VSS

* clocked tail
* narrow and long, so that the input pair runs at a small overdrive with the bitlines at the supply; a
* 1.0/0.15 switch put the pair deeper in triode and gave 15.4 mV of offset at tt against 12.5 mV
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* input pair, gates alone on the bitlines
* its threshold mismatch reaches the offset at a gain of about 1.3: 1.2 x 1.0 for 3.5 mV a device. VDD restores
* its channel charge after every decision: at 0.8 long a column's read drew 4.5 fJ less and the offset sigma at
* ff rose by 1.1 mV, more than the same saving costs in the regenerative pair
xinl di BL tail VSS sky130_fd_pr__nfet_01v8 w=1.20 l=1.00 ad=0.1680 as=0.1680 pd=0.28 ps=0.28
xinr dib BLB tail VSS sky130_fd_pr__nfet_01v8 w=1.20 l=1.00 ad=0.1680 as=0.1680 pd=0.28 ps=0.28

* regenerative pair
* the input pair is in triode once its drains fall below the supply less a threshold, so this pair's mismatch
* reaches the offset at a gain of about 1.6, where 1.0 x 0.15 gave 20 mV. Its gates are the largest load on
* the latch nodes: against 2.0 x 0.5, 1.6 x 0.4 draws about 12 fJ a column less in a read at tt and takes the
* offset sigma at ff from 13.4 to 14.7 mV; 1.5 x 0.5 reached 15.0 mV
xnl senseb sense di VSS sky130_fd_pr__nfet_01v8 w=1.60 l=0.40 ad=0.4320 as=0.2240 pd=3.74 ps=0.28
xnr sense senseb dib VSS sky130_fd_pr__nfet_01v8 w=1.60 l=0.40 ad=0.4320 as=0.2240 pd=3.74 ps=0.28
* the pmos pair turns on while the split is still small at ff, where 0.42 x 0.18 added 7.2 mV of 15.0 mV.
* at 0.30 long the offset sigma at ff was 0.2 mV lower than at 0.50 and a column's read 1.6 fJ less
xpl senseb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpr sense senseb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* reset while SAE is low, on all four nodes, so that every decision starts from the same levels. Without the
* resets of di and dib a read drew 6.9 fJ a column less, but a decision 3 mV from the offset came out wrong at sf
xrl senseb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrr sense SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrdl di SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xrdr dib SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* outputs, low while the latch is reset, so that a write's bitlines never reach the output latch
* inverters are gate-only loads that do not follow the output latch's state
* minimum size, the smallest load on the latch nodes that still sets the output latch fast: against 0.84/0.25
* pull-ups a column's read draws 2.6 fJ less, while 0.42/0.18 or 0.42/0.20 pull-ups drew more in the output latch.
* the pull-up is off in standby and leaks 3.7 nA at ff, 1.98 V, 85 C, against 6 pA at 0.84/0.25
xoutp OUT senseb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutn OUT senseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutbp OUTB sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xoutbn OUTB sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends bittle_sa

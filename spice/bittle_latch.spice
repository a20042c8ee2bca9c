* bittle_latch: transparent while CLK is low, holds while CLK is high
.subckt bittle_latch D CLK Q QB VDD VSS

* local clock complement
xckp ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xckn ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* input gate, open while CLK is low
xinn D ckb m VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xinp D CLK m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* storage loop
* one pull-up of the loop is off in standby: l=0.20 for leakage, the setup time takes the slower edge
xqbp QB m VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.20 ad=0.3402 as=0.3402 pd=3.06 ps=3.06
xqbn QB m VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
* q drives the predecoders or a write driver's data pair, about 4 um of gate
xqp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.20 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xqn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* feedback gate, closed while CLK is high
xfbn Q CLK m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xfbp Q ckb m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends bittle_latch

* bittle_timing: clock gate, self-timed wordline pulses, sense and write enables
.subckt bittle_timing CLK CEN_L WEN_L PCHB WLEN RDEN SAE WDE VDD VSS

* clock buffer and access gate
* the access gate's pull-ups are wide, since its rise through two pmos in series starts every access
xckp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xckn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
* off with CEN high, so the pair leaks through it: l=0.18 for leakage
xap1 a1 CEN_L VDD VDD sky130_fd_pr__pfet_01v8 w=6.00 l=0.18 ad=1.6200 as=0.8400 pd=12.54 ps=0.28
* kept at l=0.15, because its edge starts the chain; it leaks alone while CEN is low in standby
xap2 acc clkb a1 VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=0.5600 as=1.0800 pd=0.28 ps=8.54
xan1 acc clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xan2 acc CEN_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* precharge driver
* 32 precharge and 16 equalizer gates, 60 um of pmos gate and the wire across 16 columns
xpb1p accb acc VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xpb1n accb acc VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
* off in standby: l=0.18 for leakage, 10 wide for the drive of 8.0/0.15
xpb2p PCHB accb VDD VDD sky130_fd_pr__pfet_01v8 w=10.00 l=0.18 ad=2.7000 as=2.7000 pd=20.54 ps=20.54
xpb2n PCHB accb VSS VSS sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.0800 as=1.0800 pd=8.54 ps=8.54

* delay chain, taps t1 and t2
xd1 acc d1 VDD VSS bittle_timing_delay
* the second unit at l=0.35, since the read wordline now rises ahead of the old chain's assumption
* widths doubled with the first unit's, as their threshold mismatch set most of the split's spread
xd2p1 m2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xd2n1 m2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xd2p2 t1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xd2n2 t1 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
* the third unit fires SAE just after the read wordline has fallen and ends WLEN
xd3p1 m3 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.30 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xd3n1 m3 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xd3p2 t2 m3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.30 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xd3n2 t2 m3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* write wordline enable, from acc until t2
xt2p t2b t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xt2n t2b t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* write only, so that a read does not charge WLEN and the decoder's write enable
xwlp1 wlenb acc VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xwlp2 wlenb t2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xwlp3 wlenb wr VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xwln1 wlenb t2b w1 VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.2100 pd=3.54 ps=0.28
xwln2 w1 acc w3 VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.2100 as=0.2100 pd=0.28 ps=0.28
xwln3 w3 wr VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.2100 as=0.4050 pd=0.28 ps=3.54
* off in standby: l=0.18 for leakage, 4.0 wide for the drive of 3.0/0.15
xwlop WLEN wlenb VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.18 ad=1.0800 as=1.0800 pd=8.54 ps=8.54
xwlon WLEN wlenb VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4050 as=0.4050 pd=3.54 ps=3.54

* sense enable, read only, from t2 until CLK falls
* t1 ends the read wordline and t2 fires SAE a short unit later, once the bitlines have stopped
xsp1 saeb acc VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xsp2 saeb t2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xsp3 saeb WEN_L VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5400 as=0.5400 pd=4.54 ps=4.54
xsn1 saeb t2 s1 VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.8100 as=0.4200 pd=6.54 ps=0.28
xsn2 s1 acc s2 VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.4200 as=0.4200 pd=0.28 ps=0.28
xsn3 s2 WEN_L VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.4200 as=0.8100 pd=0.28 ps=6.54
* 16 sense amplifiers' isolation and enable gates, about 47 um of gate
* off in standby: l=0.18 for leakage
xseop SAE saeb VDD VDD sky130_fd_pr__pfet_01v8 w=9.00 l=0.18 ad=2.4300 as=2.4300 pd=18.54 ps=18.54
xseon SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=4.50 l=0.15 ad=1.2150 as=1.2150 pd=9.54 ps=9.54

* read wordline enable, read only, from acc until t1
* it ends at t1, through five stages, so that the read wordline falls before SAE at every corner and the
* bitlines stop near the split the amplifiers need
* t1's complement: its fall ends the read, so the pull-down is the wide side; the pull-up is off in standby,
* l=0.20 for leakage
xr1p t1b t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.20 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xr1n t1b t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xrp1 rdenb acc VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
* the edge that ends the read
xrp2 rdenb t1b VDD VDD sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8100 as=0.8100 pd=6.54 ps=6.54
xrp3 rdenb WEN_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
* the stack whose fall raises the read wordline: 2.5 wide, as its threshold mismatch at 1.5 set a third of the
* split's spread. acc arrives last, so it sits at the top, where the node below is already low
xrn1 rdenb acc r1 VSS sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 ad=0.6750 as=0.3500 pd=5.54 ps=0.28
xrn2 r1 t1b r2 VSS sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 ad=0.3500 as=0.3500 pd=0.28 ps=0.28
xrn3 r2 WEN_L VSS VSS sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 ad=0.3500 as=0.6750 pd=0.28 ps=5.54
* 16 final gates and the wire along the decoder, about 70 fF; the pull-down is wide for the wordline's end
* off in standby: l=0.18 for leakage, 4.0 wide for the drive of 3.0/0.15
xrdp RDEN rdenb VDD VDD sky130_fd_pr__pfet_01v8 w=8.00 l=0.18 ad=2.1600 as=2.1600 pd=16.54 ps=16.54
xrdn RDEN rdenb VSS VSS sky130_fd_pr__nfet_01v8 w=4.50 l=0.15 ad=1.2150 as=1.2150 pd=9.54 ps=9.54

* write pulse, WLEN while WEN_L is low
* off in standby on a read: l=0.25, since wr settles in the low phase
xwrp wr WEN_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xwrn wr WEN_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xwdp1 wdeb WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xwdp2 wdeb wr VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.2700 pd=2.54 ps=2.54
xwdn1 wdeb WLEN w2 VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2700 as=0.1400 pd=2.54 ps=0.28
xwdn2 w2 wr VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.1400 as=0.2700 pd=0.28 ps=2.54
* 32 write-pulse pull-downs of 2 um
* off in standby: l=0.18 for leakage, 10 wide for the drive of 8.0/0.15
xwdop WDE wdeb VDD VDD sky130_fd_pr__pfet_01v8 w=10.00 l=0.18 ad=2.7000 as=2.7000 pd=20.54 ps=20.54
xwdon WDE wdeb VSS VSS sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.0800 as=1.0800 pd=8.54 ps=8.54
.ends bittle_timing

* delay unit, two long-channel inverters
.subckt bittle_timing_delay A Y VDD VSS
* l=0.3 for a slow unit; the chain sets the bitline split at t1
* 1.68 and 0.84 wide: at half these widths the units' threshold mismatch set most of the split's spread
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.30 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xn1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xp2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.30 ad=0.4536 as=0.4536 pd=3.90 ps=3.90
xn2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
.ends bittle_timing_delay

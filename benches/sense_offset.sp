BITTLE sense amplifier: offset after either decision, beside the landed amplifier

* the landed amplifier and output latch
.include benches/sense_offset_landed.spice

.options noinit

* parameters
* sense enable cycle: high for 2 ns out of 4 ns; the bitlines move while it is low
.param period=4n
.param high=2n
.param edge=0.1n
* each bitline without its amplifier, and the source impedance that sets its level
.param cbitline=30f
.param rbitline=2k
* the other 15 amplifiers' sense enable gates (3.5 fF each, 5.8 fF landed) and 31.8 fF of wire
.param csae=84f
.param csae_landed=118f

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* sense enable, through a kit inverter and a copy of the timing block's driver
vsae sae_in 0 pulse(0 {vdd} {period - high - edge} {edge} {edge} {high - edge} {period})
xsae_buffer sae_in 0 0 vbench vbench saeb sky130_fd_sc_hd__clkinv_4
xsae_p sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=12.00 l=0.18 ad=3.2400 as=3.2400 pd=24.54 ps=24.54
xsae_n sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.6200 as=1.6200 pd=12.54 ps=12.54
csae sae 0 {csae}
xsae_landed_p sae_landed saeb vdd vdd sky130_fd_pr__pfet_01v8 w=12.00 l=0.18 ad=3.2400 as=3.2400 pd=24.54 ps=24.54
xsae_landed_n sae_landed saeb 0 0 sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.6200 as=1.6200 pd=12.54 ps=12.54
csae_landed sae_landed 0 {csae_landed}

* bitlines, each set by a source that the search moves while SAE is low
* the first cycle presets a decision of 0
vbl bl_source 0 {vdd - 0.3}
rbl bl_source bl {rbitline}
cbl bl 0 {cbitline}
vblb blb_source 0 {vdd}
rblb blb_source blb {rbitline}
cblb blb 0 {cbitline}
vbl_landed bl_landed_source 0 {vdd - 0.3}
rbl_landed bl_landed_source bl_landed {rbitline}
cbl_landed bl_landed 0 {cbitline}
vblb_landed blb_landed_source 0 {vdd}
rblb_landed blb_landed_source blb_landed {rbitline}
cblb_landed blb_landed 0 {cbitline}

* amplifiers and output latches, each Q loaded by a kit inverter and 10 fF of wire
xsa bl blb sae out outb vdd vdd 0 bittle_sa
xdout out outb q vdd 0 bittle_dout
xload q 0 0 vbench vbench qn sky130_fd_sc_hd__inv_2
cwire q 0 10f
xsa_landed bl_landed blb_landed sae_landed out_landed outb_landed vdd 0 landed_sa
xdout_landed out_landed outb_landed q_landed vdd 0 landed_dout
xload_landed q_landed 0 0 vbench vbench qn_landed sky130_fd_sc_hd__inv_2
cwire_landed q_landed 0 10f

.control
set num_threads=1
option bypass=1

* the offset is the split (BL less BLB) at which a decision turns from 0 to 1. Each amplifier runs a search for
* each previous decision, and each cycle takes a step of the search for the decision that the amplifier last
* gave; where that search is done, the cycle presets the other decision with a 300 mV split, so 36 cycles
* cover the longest search. The higher bitline stays at the supply, as in a read. 9 steps of a 2 x 256 mV
* window leave a 1 mV bracket. Index 0 is the present amplifier, 1 the landed one.

* results, kept in a plot of their own across the stops
setplot new
set store = $curplot
let window = 0.256
let preset = 0.3
let steps = 9
let cycles = 4 * steps
let supply = 0
let low0 = vector(2) * 0 - window
let high0 = vector(2) * 0 + window
let low1 = vector(2) * 0 - window
let high1 = vector(2) * 0 + window
let count0 = vector(2) * 0
let count1 = vector(2) * 0
let turned = vector(2) * 0

* first cycle: a preset of 0, from the sources' netlist levels
save v(out) v(outb) v(out_landed) v(outb_landed) v(vdd)
stop when time > 3.75n
tran 20p 150n
set run = $curplot
let {$store}.supply = v(vdd)[0]
setplot $store

let cycle = 0
let done = 0
while done eq 0
  let cycle = cycle + 1
  let step0 = (1 - turned) * (count0 lt steps)
  let step1 = turned * (count1 lt steps)
  let other = 1 - step0 - step1
  let split = step0 * (low0 + high0) / 2 + step1 * (low1 + high1) / 2 + other * preset * (1 - 2 * turned)

  * the lower bitline of each amplifier moves by the split, the other stays at the supply
  let level = supply - (split lt 0) * abs(split)
  let level0 = level[0]
  let level1 = level[1]
  alter vbl dc = $&level0
  alter vbl_landed dc = $&level1
  let level = supply - (split gt 0) * abs(split)
  let level0 = level[0]
  let level1 = level[1]
  alter vblb dc = $&level0
  alter vblb_landed dc = $&level1

  * each cycle's decision is read just before SAE falls, and the sources move then, so that the new split has
  * settled by the next rise
  let stop_time = cycle * 4e-9 + 3.75e-9
  set stop_time = "$&stop_time"
  delete all
  stop when time > $stop_time
  resume

  setplot $run
  let last = length(time) - 1
  let {$store}.turned[0] = v(out)[last] gt v(outb)[last]
  let {$store}.turned[1] = v(out_landed)[last] gt v(outb_landed)[last]
  setplot $store
  let high0 = high0 + step0 * turned * (split - high0)
  let low0 = low0 + step0 * (1 - turned) * (split - low0)
  let count0 = count0 + step0
  let high1 = high1 + step1 * turned * (split - high1)
  let low1 = low1 + step1 * (1 - turned) * (split - low1)
  let count1 = count1 + step1
  let done = (vecmin(count0) ge steps) * (vecmin(count1) ge steps)
  if done eq 0 and cycle ge cycles
    echo Error: the offset search did not finish in its cycles
    let done = 1
  end
end

* an offset at the window's edge was not found
if vecmax(high0) ge window or vecmin(low0) le -window or vecmax(high1) ge window or vecmin(low1) le -window
  echo Error: a sense amplifier offset lies outside the search window
end

* figures
let after0 = 1000 * (low0 + high0) / 2
let after1 = 1000 * (low1 + high1) / 2
let offset_after0_mv = after0[0]
let offset_after1_mv = after1[0]
let memory_mv = abs(after1[0] - after0[0])
let landed_offset_after0_mv = after0[1]
let landed_offset_after1_mv = after1[1]
let landed_memory_mv = abs(after1[1] - after0[1])
print offset_after0_mv offset_after1_mv memory_mv landed_offset_after0_mv landed_offset_after1_mv landed_memory_mv
.endc
.end

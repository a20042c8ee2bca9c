BITTLE sense amplifier: offset after either decision

.options noinit

* parameters
* sense enable cycle: high for 2 ns out of 4 ns; the bitlines move while it is low
.param period=4n
.param high=2n
.param edge=0.1n
* each bitline without its amplifier, and the source impedance that sets its level
.param cbitline=30f
.param rbitline=2k
* the other 15 amplifiers' sense enable gates (3.7 fF each) and 31.8 fF of wire
.param csae=87f

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* sense enable, through a kit inverter and a copy of the timing block's driver
vsae sae_in 0 pulse(0 {vdd} {period - high - edge} {edge} {edge} {high - edge} {period})
xsae_buffer sae_in 0 0 vbench vbench saeb sky130_fd_sc_hd__clkinv_4
xsae_p sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=9.00 l=0.18 ad=2.4300 as=2.4300 pd=18.54 ps=18.54
xsae_n sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=4.50 l=0.15 ad=1.2150 as=1.2150 pd=9.54 ps=9.54
csae sae 0 {csae}

* bitlines, each set by a source that the search moves while SAE is low
* the first cycle presets a decision of 0
vbl bl_source 0 {vdd - 0.3}
rbl bl_source bl {rbitline}
cbl bl 0 {cbitline}
vblb blb_source 0 {vdd}
rblb blb_source blb {rbitline}
cblb blb 0 {cbitline}

* amplifier and output latch, Q loaded by a kit inverter and 10 fF of wire
xsa bl blb sae out outb vdd 0 bittle_sa
xdout out outb q vdd 0 bittle_dout
xload q 0 0 vbench vbench qn sky130_fd_sc_hd__inv_2
cwire q 0 10f

.control
set num_threads=1
option bypass=1

* the offset is the split (BL less BLB) at which a decision turns from 0 to 1. The amplifier runs a search for
* each previous decision, and each cycle takes a step of the search for the decision that it last gave; where
* that search is done, the cycle presets the other decision with a 300 mV split, so 28 cycles cover the longest
* search. The higher bitline stays at the supply, as in a read. 7 steps of a 2 x 64 mV window leave a 1 mV
* bracket.

* results, kept in a plot of their own across the stops
setplot new
set store = $curplot
let window = 0.064
let preset = 0.3
let steps = 7
let cycles = 4 * steps
let supply = 0
let low0 = -window
let high0 = window
let low1 = -window
let high1 = window
let count0 = 0
let count1 = 0
let turned = 0
let failed = 0

* first cycle: a preset of 0, from the sources' netlist levels
save v(out) v(outb) v(q) v(vdd)
stop when time > 3.75n
tran 20p 140n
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

  * the lower bitline moves by the split, the other stays at the supply
  let level = supply - (split lt 0) * abs(split)
  alter vbl dc = $&level
  let level = supply - (split gt 0) * abs(split)
  alter vblb dc = $&level

  * each cycle's decision is read just before SAE falls, and the sources move then, so that the new split has
  * settled by the next rise
  let stop_time = cycle * 4e-9 + 3.75e-9
  set stop_time = "$&stop_time"
  delete all
  stop when time > $stop_time
  resume

  setplot $run
  let last = length(time) - 1
  let {$store}.turned = v(out)[last] gt v(outb)[last]
  setplot $store
  let high0 = high0 + step0 * turned * (split - high0)
  let low0 = low0 + step0 * (1 - turned) * (split - low0)
  let count0 = count0 + step0
  let high1 = high1 + step1 * turned * (split - high1)
  let low1 = low1 + step1 * (1 - turned) * (split - low1)
  let count1 = count1 + step1
  let done = (count0 ge steps) * (count1 ge steps)
  if done eq 0 and cycle ge cycles
    echo Error: the offset search did not finish in its cycles
    let failed = 1
    let done = 1
  end
end

* an offset at the window's edge was not found
if high0 ge window or low0 le -window or high1 ge window or low1 le -window
  echo Error: the sense amplifier offset lies outside the search window
  let failed = 1
end

* Q's excursion on a decision 3 mV from the offset that leaves Q unchanged, for Q at 1 and at 0, each after a
* preset of its decision
let test_split = vector(4)
let test_split[0] = preset
let test_split[1] = (low1 + high1) / 2 + 0.003
let test_split[2] = -preset
let test_split[3] = (low0 + high0) / 2 - 0.003
let q_low = 0
let q_high = 0
let q_fall = 0
let q_rise = 0
let test = 0
while test lt 4 and failed eq 0
  let cycle = cycle + 1
  let split = test_split[test]
  let level = supply - (split lt 0) * abs(split)
  alter vbl dc = $&level
  let level = supply - (split gt 0) * abs(split)
  alter vblb dc = $&level
  let start_time = cycle * 4e-9 - 0.25e-9
  set start_time = "$&start_time"
  let stop_time = cycle * 4e-9 + 3.75e-9
  set stop_time = "$&stop_time"
  delete all
  stop when time > $stop_time
  resume

  setplot $run
  let last = length(time) - 1
  let inside = time gt $start_time
  let {$store}.turned = v(out)[last] gt v(outb)[last]
  let {$store}.q_low = vecmin(v(q) + (1 - inside) * 10)
  let {$store}.q_high = vecmax(v(q) * inside)
  setplot $store
  if test eq 1
    let q_fall = 100 * (supply - q_low) / supply
  end
  if test eq 3
    let q_rise = 100 * q_high / supply
  end
  if (test eq 1 and turned eq 0) or (test eq 3 and turned eq 1)
    echo Error: a decision 3 mV from the offset did not leave Q unchanged
    let failed = 1
  end
  let test = test + 1
end

* figures
if failed eq 0
  let offset_after0_mv = 1000 * (low0 + high0) / 2
  let offset_after1_mv = 1000 * (low1 + high1) / 2
  let memory_mv = abs(offset_after1_mv - offset_after0_mv)
  print offset_after0_mv offset_after1_mv memory_mv
  let q_fall_pct = q_fall
  let q_rise_pct = q_rise
  let q_excursion_pct = q_fall
  if q_rise gt q_fall
    let q_excursion_pct = q_rise
  end
  print q_fall_pct q_rise_pct q_excursion_pct
end
.endc
.end

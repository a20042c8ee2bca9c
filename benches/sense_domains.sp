BITTLE column: current between the VDDA and VDD domains with one supply lowered

.include spice/bittle_column.spice

* the default gmin of 1e-12 on every junction would add more than the currents measured here
.options noinit gmin=1e-15

* parameters
.param cbitline=60f

* supplies
vvdda vdda 0 {vdd}
vvdd vdd 0 {vdd}

* controls in standby: precharge on, write and sense disabled, input latch transparent, each source on the vdd side
vpchb pchb 0 0
vwde wde 0 0
vsae sae 0 0
vclk clk 0 0
vd d 0 0

* one column with its bitlines' load
xcol bl blb pchb wde sae clk d q vdd vdda 0 bittle_column
cbl bl 0 {cbitline}
cblb blb 0 {cbitline}

* output latch set to 0, so that it holds the same state at every supply
.nodeset v(xcol.xdo.hold)=0

.control
set num_threads=1
let failed = 0

* each point is a transient from its operating point, so that a failed operating point cannot leave the output
* latch unresolved; the latch is checked at its rails wherever VDD is up

* VDD off
save i(vvdd) i(vvdda) v(vdda) v(xcol.xdo.hold) v(xcol.xdo.holdb)
alter vvdd dc = 0
tran 1n 50n
let last = length(time) - 1
let full = v(vdda)[last]
set full = "$&full"
let current = -i(vvdd)[last]
set vdd_off = "$&current"

* VDD lowered to 1.4 V, where a forward-biased junction into VDD would conduct, with VDDA full and then lowered
* too, so that the difference leaves out VDD's own leakage
alter vvdd dc = 1.4
tran 1n 50n
let last = length(time) - 1
let current = -i(vvdd)[last]
set vdd_low_full = "$&current"
if v(xcol.xdo.hold)[last] gt 0.14 or v(xcol.xdo.holdb)[last] lt 1.26
  echo Error: the output latch is not at its rails
  let failed = 1
end
alter vvdda dc = 1.4
tran 1n 50n
let last = length(time) - 1
let current = -i(vvdd)[last]
set vdd_low_low = "$&current"
if v(xcol.xdo.hold)[last] gt 0.14 or v(xcol.xdo.holdb)[last] lt 1.26
  echo Error: the output latch is not at its rails
  let failed = 1
end

* VDDA off
alter vvdda dc = 0
alter vvdd dc = $full
tran 1n 50n
let last = length(time) - 1
let current = -i(vvdda)[last]
set vdda_off = "$&current"
if v(xcol.xdo.hold)[last] gt 0.1 * $full or v(xcol.xdo.holdb)[last] lt 0.9 * $full
  echo Error: the output latch is not at its rails
  let failed = 1
end

* figures, in nA, as magnitudes
if failed eq 0
  let vdd_off_na = 1e9 * abs($vdd_off)
  let vdd_low_na = 1e9 * abs($vdd_low_full - $vdd_low_low)
  let vdda_into_vdd_na = vdd_off_na
  if vdd_low_na gt vdd_off_na
    let vdda_into_vdd_na = vdd_low_na
  end
  let vdd_into_vdda_na = 1e9 * abs($vdda_off)
  print vdd_off_na vdd_low_na vdda_into_vdd_na vdd_into_vdda_na
end
.endc
.end

* bittle row standby and cell butterflies
.include ../spice/bittle_bitcell.spice
.include ../spice/bittle_tail.spice

.param vdd=1.62

* supplies and row controls
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vxwl xwl 0 0

* row of 16 cells and 4 tails
xc0 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc1 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc2 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc3 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc4 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc5 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc6 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc7 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc8 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc9 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc10 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc11 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc12 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc13 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc14 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xc15 bl bl wwl rwl vdda vssv 0 bittle_bitcell
xt0 vssv xwl 0 bittle_tail
xt1 vssv xwl 0 bittle_tail
xt2 vssv xwl 0 bittle_tail
xt3 vssv xwl 0 bittle_tail

* checkerboard
.nodeset v(xc0.q)={vdd} v(xc0.qb)=0
.nodeset v(xc1.q)=0 v(xc1.qb)={vdd}
.nodeset v(xc2.q)={vdd} v(xc2.qb)=0
.nodeset v(xc3.q)=0 v(xc3.qb)={vdd}
.nodeset v(xc4.q)={vdd} v(xc4.qb)=0
.nodeset v(xc5.q)=0 v(xc5.qb)={vdd}
.nodeset v(xc6.q)={vdd} v(xc6.qb)=0
.nodeset v(xc7.q)=0 v(xc7.qb)={vdd}
.nodeset v(xc8.q)={vdd} v(xc8.qb)=0
.nodeset v(xc9.q)=0 v(xc9.qb)={vdd}
.nodeset v(xc10.q)={vdd} v(xc10.qb)=0
.nodeset v(xc11.q)=0 v(xc11.qb)={vdd}
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0
.nodeset v(xc13.q)=0 v(xc13.qb)={vdd}
.nodeset v(xc14.q)={vdd} v(xc14.qb)=0
.nodeset v(xc15.q)=0 v(xc15.qb)={vdd}

* butterfly forcing
* each source reaches its node through a resistor that alter switches from 1e15 to 1 milliohm,
* so the operating points see an intact row with a floating vssv.
rhold vssv hold 1e15
vhold hold 0 0
rforceq xc0.q forceq 1e15
vforceq forceq 0 0
rforceqb xc0.qb forceqb 1e15
vforceqb forceqb 0 0

.control
set wr_singlescale
set wr_vecnames

* standby operating point
op
let vdd_level = v(vdda)
let vssv_level = v(vssv)
let vssv_mv = vssv_level * 1000
print vssv_mv

* checkerboard held
* an operating point that fails falls back to a transient one, which can leave cells unset
let split = vector(16)
let split[0] = v(xc0.q) - v(xc0.qb)
let split[1] = v(xc1.qb) - v(xc1.q)
let split[2] = v(xc2.q) - v(xc2.qb)
let split[3] = v(xc3.qb) - v(xc3.q)
let split[4] = v(xc4.q) - v(xc4.qb)
let split[5] = v(xc5.qb) - v(xc5.q)
let split[6] = v(xc6.q) - v(xc6.qb)
let split[7] = v(xc7.qb) - v(xc7.q)
let split[8] = v(xc8.q) - v(xc8.qb)
let split[9] = v(xc9.qb) - v(xc9.q)
let split[10] = v(xc10.q) - v(xc10.qb)
let split[11] = v(xc11.qb) - v(xc11.q)
let split[12] = v(xc12.q) - v(xc12.qb)
let split[13] = v(xc13.qb) - v(xc13.q)
let split[14] = v(xc14.q) - v(xc14.qb)
let split[15] = v(xc15.qb) - v(xc15.q)
if vecmin(split) < 0.5 * (vdd_level - vssv_level)
  echo "Error: the row lost its checkerboard in the standby operating point"
end

* sweep grid
* the stop lies half a step above vdd, so rounding can't drop the last point
let step = (vdd_level - vssv_level) / 300
let stop = vdd_level + step / 2
set vdd_level = "$&vdd_level"
set low = "$&vssv_level"
set step = "$&step"
set stop = "$&stop"
echo "$low $vdd_level" > hold_rails.txt

* hold butterfly
alter vhold dc = $low
alter rhold = 1e-3
alter rforceq = 1e-3
dc vforceq $low $stop $step
let q = v(xc0.q)
let qb = v(xc0.qb)
wrdata hold_q_swept.txt q qb
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforceqb $low $stop $step
let q = v(xc0.q)
let qb = v(xc0.qb)
wrdata hold_qb_swept.txt q qb
alter rforceqb = 1e15
alter rhold = 1e15

* read operating point
alter vxwl dc = $vdd_level
alter vrwl dc = $vdd_level
op
let read_vssv_level = v(vssv)
let step = ($vdd_level - read_vssv_level) / 300
let stop = $vdd_level + step / 2
set low = "$&read_vssv_level"
set step = "$&step"
set stop = "$&stop"
echo "$low $vdd_level" > read_rails.txt

* read butterfly
alter vhold dc = $low
alter rhold = 1e-3
alter rforceq = 1e-3
dc vforceq $low $stop $step
let q = v(xc0.q)
let qb = v(xc0.qb)
wrdata read_q_swept.txt q qb
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforceqb $low $stop $step
let q = v(xc0.q)
let qb = v(xc0.qb)
wrdata read_qb_swept.txt q qb
.endc

.end

* lcvco vb_settle: VB after the supply ramp and after a code change
* ----------------------------------------------------------------------------
* vb_settle.sp  bank off-bias start-up and recovery
* ----------------------------------------------------------------------------
* The whole tank starts from the supply ramp with no initial conditions at
* code 0, where every off unit returns its charge into VB. At 500 ns bit 4
* turns off (code 16 to 0 in the second run), so 16 units charge their nodes
* from VB, which only the 5 uA feed can restore because the shunt loop only
* sinks. Times are from the ramp's start and from the code change.

.include tank.spice

.param vtune=0.6 ramp=1
.param b0=0 b1=0 b2=0 b3=0 b4=0
.save v(xcore.x3.vb) v(sup)

.control
* start-up at code 0
tran 20p 500n 0 100p
let vb = v(xcore.x3.vb)
meas tran vb_final_ramp avg vb from=450n to=500n
meas tran vb_peak_ramp max vb from=20n to=500n
meas tran vb_low_ramp min vb from=60n to=500n
let band = abs(vb - vb_final_ramp) - 0.01 * vb_final_ramp
meas tran vb_settle_ramp when band=0 fall=last from=20n to=500n
let vb_settle_ramp_ns = vb_settle_ramp * 1e9
print vb_final_ramp vb_peak_ramp vb_low_ramp vb_settle_ramp_ns
let supply = v(sup)[length(v(sup)) - 1]
set supply = "$&supply"

* code 16 from the ramp, bit 4 off at 500 ns
alterparam b4=1
reset
alter @vb4[pwl] = [ 0 0 20n $supply 500n $supply 500.1n 0 ]
tran 20p 1000n 0 100p
let vb = v(xcore.x3.vb)
meas tran vb_final_code avg vb from=950n to=1000n
meas tran vb_low_code min vb from=500n to=1000n
let band = abs(vb - vb_final_code) - 0.01 * vb_final_code
meas tran vb_settle_code when band=0 fall=last from=500n to=1000n
let vb_settle_code_ns = vb_settle_code * 1e9 - 500
print vb_final_code vb_low_code vb_settle_code_ns
.endc
.end

* lcvco vbstep: ringing of the bank off-bias loop after a supply step
* ----------------------------------------------------------------------------
* vbstep.sp  VB loop step response at codes 0 and 31
* ----------------------------------------------------------------------------
* The tank rests at its operating point with the tail off, so that no
* 960 MHz ripple coupled through the off units reads as ringing, and a 20 mV
* step with a 100 ps edge lands on the supply at 100 ns, small enough to keep
* the shunt loop linear. The settled value is the operating point at the
* stepped supply, since VB creeps for hundreds of ns at code 0.
*
* ringing_pct is the largest excursion of VB past its settled value over the
* first excursion. With d = VB less its settled value, the first excursion
* takes its sign from d just after the edge, and both are taken from the end
* of the edge on.

.include tank.spice

.param vtune=0.6 ramp=0 iref=0 kick=0 vstep=20m tstep=100n
.param b0=0 b1=0 b2=0 b3=0 b4=0
.save v(xcore.x3.vb) v(sup)

.control
* code 0, settled value from the operating point after the step
op
let supply = v(sup)
set supply = "$&supply"
let stepped = v(sup) + 20m
set stepped = "$&stepped"
alter vsup dc=$stepped
op
let settled0 = v(xcore.x3.vb)
set settled0 = "$&settled0"
alter vsup dc=$supply
tran 20p 600n 0 100p
let vb = v(xcore.x3.vb)
let dev = vb - $settled0
meas tran edge0 find dev at=100.2n
let side = edge0 / abs(edge0)
let along = side * dev
meas tran first0 max along from=100.1n to=600n
meas tran past0 min along from=100.1n to=600n
let ringing0 = 50 * (abs(past0) - past0) / first0
set ringing0 = "$&ringing0"
echo vb_settled0 = $settled0
print first0 past0 ringing0

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
alter vsup dc=$stepped
op
let settled31 = v(xcore.x3.vb)
set settled31 = "$&settled31"
alter vsup dc=$supply
tran 20p 600n 0 100p
let vb = v(xcore.x3.vb)
let dev = vb - $settled31
meas tran edge31 find dev at=100.2n
let side = edge31 / abs(edge31)
let along = side * dev
meas tran first31 max along from=100.1n to=600n
meas tran past31 min along from=100.1n to=600n
let ringing31 = 50 * (abs(past31) - past31) / first31
set ringing31 = "$&ringing31"
echo vb_settled31 = $settled31
print first31 past31 ringing31

let ringing_pct = max($ringing0, $ringing31)
print ringing_pct
.endc
.end

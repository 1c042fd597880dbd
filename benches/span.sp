* lcvco span: tank frequency at codes 0 and 31, VTUNE 0.6 V
* ----------------------------------------------------------------------------
* span.sp  bank span at the two extreme codes
* ----------------------------------------------------------------------------

.include tank.spice

.param vtune=0.6 ramp=1 kick=1m
.param b0=0 b1=0 b2=0 b3=0 b4=0
.save v(lp) v(ln)

* 50 cycles after 90 ns, 8 ps maximum step, on the core and buffer with
* CK1 loaded as by the dividers. Each run starts on the supply ramp, so no
* operating point of the pair is solved, and the 1 mA kick at its end
* starts the tank near its full swing. The 62 ns window holds 50 cycles
* down to 833 MHz, and read within 0.007% of 100 cycles from 90 ns
* (runs/window.md).
* KLU solves the transients faster than Sparse 1.3 (scripts/vco.tcl)
.options klu

.control
tran 10p 152n 0 8p
let vd0 = v(lp)-v(ln)
meas tran first0 when vd0=0 rise=1 td=90n
meas tran last0 when vd0=0 rise=51 td=90n
let f_code0_mhz = 50/(last0-first0)/1e6
print f_code0_mhz

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
tran 10p 152n 0 8p
let vd31 = v(lp)-v(ln)
meas tran first31 when vd31=0 rise=1 td=90n
meas tran last31 when vd31=0 rise=51 td=90n
let f_code31_mhz = 50/(last31-first31)/1e6
print f_code31_mhz
.endc
.end

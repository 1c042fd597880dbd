* lcvco power: whole circuit at code 16
* ----------------------------------------------------------------------------
* power.sp  supply and reference power over whole cycles
* ----------------------------------------------------------------------------
* The reference source hangs on VDD, so the supply current holds it too.
* The run starts from the operating point and settles within about 60 ns,
* so the mean is taken over 10 whole CK4 cycles after 100 ns.

.include ../cells/lcvco_core.spice
.include ../cells/sqbuf.spice
.include ../cells/tspc_div2.spice
.include harness.spice

.param vtune=0.6 ramp=0
.param b0=0 b1=0 b2=0 b3=0 b4=1
.save v(ck4) v(sup) i(vsup)

* KLU solves the transients faster than Sparse 1.3 (scripts/vco.tcl)
.options klu

.control
tran 10p 150n 0 8p
meas tran cycle_start when v(ck4)=0.6 rise=1 td=100n
meas tran cycle_end when v(ck4)=0.6 rise=11 td=100n
let supply_power = -v(sup)*i(vsup)
meas tran power_mean avg supply_power from=$&cycle_start to=$&cycle_end
let p_mw = power_mean * 1000
print p_mw
.endc
.end

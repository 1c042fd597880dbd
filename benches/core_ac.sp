* lcvco core alone: tank capacitance and LP/LN balance at code 16
* ----------------------------------------------------------------------------
* core_ac.sp  small-signal capacitance of each tank node at 960 MHz
* ----------------------------------------------------------------------------

.include ../cells/lcvco_core.spice
.include ../cells/lcvco_tailsw.spice

* supplies, bias, code 16 and tail code 5, enabled
vdd    vdd    0     dc {vdd}
iref   vdd    iref  dc 100u
vtune  vtune  0     dc 0.6
vb0    b0     0     dc 0
vb1    b1     0     dc 0
vb2    b2     0     dc 0
vb3    b3     0     dc 0
vb4    b4     0     dc {vdd}
va0    a0     0     dc {vdd}
va1    a1     0     dc 0
va2    a2     0     dc {vdd}

* The tank nodes sit on the supply, as the inductor's center tap holds them.
vlp    lp     vdd   dc 0 ac 1
vln    ln     vdd   dc 0 ac 0

xcore  lp ln vtune iref g0 g1 g2 b0 b1 b2 b3 b4 vdd vdd 0 lcvco_core
xsw    a0 a1 a2 iref g0 g1 g2 vdd 0 lcvco_tailsw

.control
ac lin 1 960meg 960meg
let c_lp = imag(-i(vlp)) / (2 * pi * 960e6)
set c_lp_value = "$&c_lp"

alter vlp ac = 0
alter vln ac = 1
ac lin 1 960meg 960meg
let c_ln = imag(-i(vln)) / (2 * pi * 960e6)
set c_ln_value = "$&c_ln"

alter vlp ac = 0.5
alter vln ac = -0.5
ac lin 1 960meg 960meg
let c_tank = imag(-i(vlp)) / (2 * pi * 960e6)

let c_lp_ff = $c_lp_value * 1e15
let c_ln_ff = $c_ln_value * 1e15
let c_tank_pf = c_tank * 1e12
let imbalance_ff = abs(c_lp_ff - c_ln_ff)
print c_lp_ff c_ln_ff c_tank_pf imbalance_ff
.endc
.end

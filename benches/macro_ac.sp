* lcvco macro: tank resonance of the assembled layout against its leaves
* ----------------------------------------------------------------------------
* macro_ac.sp  differential resonance at codes 0 and 31, VTUNE 0.6 V
* ----------------------------------------------------------------------------
* The macro's merged extraction (the netlist of this configuration) and the
* benches' own top over the leaves' extractions share every source but
* IREF, each with its own inductor. The difference of their resonances is
* the coupling that only the assembled layout has, beyond the top tracks
* that benches/loaded.spice already holds.

.include ../build/extracted/lcvco_core_merged.spice
.include ../build/extracted/sqbuf.spice
.include ../build/extracted/tspc_div2.spice
.include ../build/extracted/lcvco_tailsw.spice
.include ../build/extracted/lcvco_pkdet.spice
.include ../build/extracted/lcvco_cmp.spice
.include loaded.spice
.include ../models/ind_ct10n.spice

* supplies, bias, codes and tuning
vdd    vdd   0  dc {vdd}
ira    vdd   ira  dc 100u
irl    vdd   irl  dc 100u
vtn    vtune 0  dc 0.6
vb0    b0    0  dc 0
vb1    b1    0  dc 0
vb2    b2    0  dc 0
vb3    b3    0  dc 0
vb4    b4    0  dc 0
va0    a0    0  dc {vdd}
va1    a1    0  dc 0
va2    a2    0  dc {vdd}
ven    en    0  dc {vdd}

* assembled macro and leaves
xmacro   vdd 0 ira vtune b0 b1 b2 b3 b4 a0 a1 a2 en lpa lna ck4a 0 ahia aloa  lcvco
xleaves  vdd 0 irl vtune b0 b1 b2 b3 b4 a0 a1 a2 en lpl lnl ck4l 0 ahil alol  lcvco_loaded
xinda    lpa lna vdd  ind_ct10n
xindl    lpl lnl vdd  ind_ct10n
cla      ck4a 0  2f
cll      ck4l 0  2f

* differential drive into each tank
iaca   lna  lpa  dc 0  ac 1
iacl   lnl  lpl  dc 0  ac 1

.control
op
let supply = v(vdd)
set supply = "$&supply"

ac lin 41 750meg 1250meg
let ya0 = imag(1/(v(lpa)-v(lna)))
let yl0 = imag(1/(v(lpl)-v(lnl)))
meas ac fa0 when ya0=0 cross=1
meas ac fl0 when yl0=0 cross=1
set fa0_value = "$&fa0"
set fl0_value = "$&fl0"

alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
op
ac lin 41 750meg 1250meg
let ya31 = imag(1/(v(lpa)-v(lna)))
let yl31 = imag(1/(v(lpl)-v(lnl)))
meas ac fa31 when ya31=0 cross=1
meas ac fl31 when yl31=0 cross=1

let f_code0_mhz = $fa0_value / 1e6
let f_code31_mhz = fa31 / 1e6
let shift0 = ($fa0_value - $fl0_value) / 1e6
let shift31 = (fa31 - fl31) / 1e6
let shift_mhz = max(abs(shift0), abs(shift31))
print f_code0_mhz f_code31_mhz shift0 shift31 shift_mhz
.endc
.end

* lcvco pushing: supply pushing at codes 0 and 31, VTUNE 0.6 V
* ----------------------------------------------------------------------------
* pushing.sp  frequency against VDD with VTUNE held to VSS or to VDD
* ----------------------------------------------------------------------------
* The VTUNE pin's mean current over the first window of each run is printed
* as well (vtune_ua, into the pin): the varactors draw it only while the
* tank swings, and a charge pump must supply it.
* The header's vdd is set again after this deck, so the supply is vdd - dv
* and then vdd + dv within each run, with a 2 ns step at tswitch.
* held = 0 returns the VTUNE source and its 10 pF to VSS, held = 1 to VDD,
* where it keeps VDD - VTUNE at vdd - vtune as a loop filter referenced to
* VDD would. Both windows are 50 cycles, the first from 80 ns after the
* ramp and the second from 40 ns after the step; at 880 MHz the first ends
* by 158 ns, before the step at 160 ns. At code 0 and tt, the last 40
* cycles before the step and 100 cycles from 90 ns after it moved the
* figures by 0.5 MHz/V (VSS held) and 0.8 MHz/V (VDD held).

.include ../cells/lcvco_core.spice
.include ../cells/lcvco_tailsw.spice
.include ../cells/sqbuf.spice
.include ../cells/lcvco_pkdet.spice
.include ../models/ind_ct10n.spice
.include conditions.spice

.param vtune=0.6 dv=0.06 held=0 tswitch=160n kick=1m
.param b0=0 b1=0 b2=0 b3=0 b4=0
.save v(lp) v(ln) v(vdd) v(vtune) v(tn0)

* core, buffer and inductor, CK1 loaded as by the first divider; the
* dividers load only CK1, and without them a run takes about a sixth less
xcore  lp   ln    vtune iref  g0 g1 g2  b0 b1 b2 b3 b4  en  vdd  0  lcvco_core
xsw    a0   a1    a2    iref  g0 g1 g2  vdd  0  lcvco_tailsw
xbuf   lp   ln    ck1   en    vdd   0  sqbuf
xpk    lp   ln    iref  dh    dl    ref  vdd  0  lcvco_pkdet
xind   lp   ln    vdd   ind_ct10n  rs={rs}
xwc1   ck1  0     cparasitic  c=14f

* supply, reference and code
vsup   sup  0     pwl(0 0 20n {vdd-dv} {tswitch} {vdd-dv} {tswitch+2n} {vdd+dv})
rsup   sup  vdd   1
irf    vdd  iref  pwl(0 0 20n {iref})
vb0    bs0  0     pwl(0 0 20n {vdd*b0})
vb1    bs1  0     pwl(0 0 20n {vdd*b1})
vb2    bs2  0     pwl(0 0 20n {vdd*b2})
vb3    bs3  0     pwl(0 0 20n {vdd*b3})
vb4    bs4  0     pwl(0 0 20n {vdd*b4})
va0    as0  0     pwl(0 0 20n {vdd*(amp-2*floor(amp/2))})
va1    as1  0     pwl(0 0 20n {vdd*(floor(amp/2)-2*floor(amp/4))})
va2    as2  0     pwl(0 0 20n {vdd*floor(amp/4)})
rb0    bs0  b0    1k
rb1    bs1  b1    1k
rb2    bs2  b2    1k
rb3    bs3  b3    1k
rb4    bs4  b4    1k
ra0    as0  a0    1k
ra1    as1  a1    1k
ra2    as2  a2    1k
ren    vdd  en    1k

* tuning input
.if (held == 1)
vtn    vdd    tn0    pwl(0 0 20n {vdd-vtune})
ctn    vtune  vdd    10p
.else
vtn    tn0    0      dc {vtune}
ctn    vtune  0      10p
.endif
rtn    tn0    vtune  1k

* start-up kick for 1 ns through 1 kohm
ikick  0     kick  pulse(0 {kick} 20n 100p 100p 1n 1)
rkick  kick  lp    1k

* KLU solves the transients faster than Sparse 1.3 (scripts/vco.tcl)
.options klu

.control
* code 0, VTUNE held to VSS
tran 10p 262n 0 8p
let vd = v(lp)-v(ln)
meas tran low_start_vss0 when vd=0 rise=1 td=100n
meas tran low_end_vss0 when vd=0 rise=51 td=100n
meas tran high_start_vss0 when vd=0 rise=1 td=200n
meas tran high_end_vss0 when vd=0 rise=51 td=200n
meas tran low_vdd_vss0 avg v(vdd) from=$&low_start_vss0 to=$&low_end_vss0
meas tran high_vdd_vss0 avg v(vdd) from=$&high_start_vss0 to=$&high_end_vss0
let vtune_drop_vss0 = v(tn0)-v(vtune)
meas tran vtune_v_vss0 avg vtune_drop_vss0 from=$&low_start_vss0 to=$&low_end_vss0
let vtune_ua_vss0 = vtune_v_vss0*1e3
print vtune_ua_vss0
let f_low_vss_code0_mhz = 50/(low_end_vss0-low_start_vss0)/1e6
let f_high_vss_code0_mhz = 50/(high_end_vss0-high_start_vss0)/1e6
let vss_held_code0_mhz_per_v = (f_high_vss_code0_mhz-f_low_vss_code0_mhz)/(high_vdd_vss0-low_vdd_vss0)
print f_low_vss_code0_mhz f_high_vss_code0_mhz vss_held_code0_mhz_per_v

* code 0, VTUNE held to VDD
alterparam held=1
reset
tran 10p 262n 0 8p
let vd = v(lp)-v(ln)
meas tran low_start_vdd0 when vd=0 rise=1 td=100n
meas tran low_end_vdd0 when vd=0 rise=51 td=100n
meas tran high_start_vdd0 when vd=0 rise=1 td=200n
meas tran high_end_vdd0 when vd=0 rise=51 td=200n
meas tran low_vdd_vdd0 avg v(vdd) from=$&low_start_vdd0 to=$&low_end_vdd0
meas tran high_vdd_vdd0 avg v(vdd) from=$&high_start_vdd0 to=$&high_end_vdd0
let vtune_drop_vdd0 = v(tn0)-v(vtune)
meas tran vtune_v_vdd0 avg vtune_drop_vdd0 from=$&low_start_vdd0 to=$&low_end_vdd0
let vtune_ua_vdd0 = vtune_v_vdd0*1e3
print vtune_ua_vdd0
let f_low_vdd_code0_mhz = 50/(low_end_vdd0-low_start_vdd0)/1e6
let f_high_vdd_code0_mhz = 50/(high_end_vdd0-high_start_vdd0)/1e6
let vdd_held_code0_mhz_per_v = (f_high_vdd_code0_mhz-f_low_vdd_code0_mhz)/(high_vdd_vdd0-low_vdd_vdd0)
print f_low_vdd_code0_mhz f_high_vdd_code0_mhz vdd_held_code0_mhz_per_v
set held0 = "$&vdd_held_code0_mhz_per_v"

* code 31, VTUNE held to VDD; 50 cycles take up to 57 ns here
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
tran 10p 262n 0 8p
let vd = v(lp)-v(ln)
meas tran low_start_vdd31 when vd=0 rise=1 td=100n
meas tran low_end_vdd31 when vd=0 rise=51 td=100n
meas tran high_start_vdd31 when vd=0 rise=1 td=200n
meas tran high_end_vdd31 when vd=0 rise=51 td=200n
meas tran low_vdd_vdd31 avg v(vdd) from=$&low_start_vdd31 to=$&low_end_vdd31
meas tran high_vdd_vdd31 avg v(vdd) from=$&high_start_vdd31 to=$&high_end_vdd31
let vtune_drop_vdd31 = v(tn0)-v(vtune)
meas tran vtune_v_vdd31 avg vtune_drop_vdd31 from=$&low_start_vdd31 to=$&low_end_vdd31
let vtune_ua_vdd31 = vtune_v_vdd31*1e3
print vtune_ua_vdd31
let f_low_vdd_code31_mhz = 50/(low_end_vdd31-low_start_vdd31)/1e6
let f_high_vdd_code31_mhz = 50/(high_end_vdd31-high_start_vdd31)/1e6
let vdd_held_code31_mhz_per_v = (f_high_vdd_code31_mhz-f_low_vdd_code31_mhz)/(high_vdd_vdd31-low_vdd_vdd31)
print f_low_vdd_code31_mhz f_high_vdd_code31_mhz vdd_held_code31_mhz_per_v
set held31 = "$&vdd_held_code31_mhz_per_v"

* code 31, VTUNE held to VSS
alterparam held=0
reset
tran 10p 262n 0 8p
let vd = v(lp)-v(ln)
meas tran low_start_vss31 when vd=0 rise=1 td=100n
meas tran low_end_vss31 when vd=0 rise=51 td=100n
meas tran high_start_vss31 when vd=0 rise=1 td=200n
meas tran high_end_vss31 when vd=0 rise=51 td=200n
meas tran low_vdd_vss31 avg v(vdd) from=$&low_start_vss31 to=$&low_end_vss31
meas tran high_vdd_vss31 avg v(vdd) from=$&high_start_vss31 to=$&high_end_vss31
let vtune_drop_vss31 = v(tn0)-v(vtune)
meas tran vtune_v_vss31 avg vtune_drop_vss31 from=$&low_start_vss31 to=$&low_end_vss31
let vtune_ua_vss31 = vtune_v_vss31*1e3
print vtune_ua_vss31
let f_low_vss_code31_mhz = 50/(low_end_vss31-low_start_vss31)/1e6
let f_high_vss_code31_mhz = 50/(high_end_vss31-high_start_vss31)/1e6
let vss_held_code31_mhz_per_v = (f_high_vss_code31_mhz-f_low_vss_code31_mhz)/(high_vdd_vss31-low_vdd_vss31)
print f_low_vss_code31_mhz f_high_vss_code31_mhz vss_held_code31_mhz_per_v

* the row takes the larger magnitude of the two VDD-held figures, which
* are kept as variables because each run's vectors stay in its own plot
let held0 = abs($held0)
let held31 = abs($held31)
let vdd_held_mhz_per_v = (held0+held31+abs(held0-held31))/2
print vdd_held_mhz_per_v
.endc
.end

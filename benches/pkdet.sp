* lcvco peak detector alone: thresholds, common mode, settling and load
* ----------------------------------------------------------------------------
* pkdet.sp  peak detector thresholds and settling
* ----------------------------------------------------------------------------

.include ../cells/lcvco_pkdet.spice

* ----------------------------------------------------------------------------
* Swing program
* ----------------------------------------------------------------------------
* Peak differential swing of V(LP,LN): 0.4 V to start, a ramp to 0.9 V for
* the thresholds, then 0.63 V, a 10% step up and the step back down, each
* held 1.5 us. The ramp moves DL and DH by about 0.2 mV a tap time
* constant, so the crossings lag it by well under 1 mV of swing.
.param fin=960e6  rsrc=100
.param tramp0=0.3u  tramp1=3.3u  tup=4.8u  tdown=6.3u  tend=7.8u
.param alow=0.4  ahigh=0.9  ahold=0.63  astep=0.693

vsup    vdd      0        {vdd}
vidd    vdd      vdd_dut  0

vamp    amp      0        PWL(0 {alow} {tramp0} {alow} {tramp1} {ahigh}
+                             {tramp1+1n} {ahold} {tup} {ahold} {tup+1n} {astep}
+                             {tdown} {astep} {tdown+1n} {ahold} {tend} {ahold})

* tank swing about VDD, 100 ohm a side; vacp drives LP alone in the AC run
bswp    swp      vdd      V=v(amp)*0.5*sin(2*pi*fin*time)
bswn    swn      vdd      V=-v(amp)*0.5*sin(2*pi*fin*time)
vacp    srcp     swp      dc 0  ac 1
rsrcp   srcp     lp       {rsrc}
rsrcn   swn      ln       {rsrc}

* ----------------------------------------------------------------------------
* Bias and detector
* ----------------------------------------------------------------------------
* IREF as the core's mirror gate line, 100 uA into the reference diode
iiref   vdd      iref     100u
xmref   iref     iref     0        0  sg13_lv_nmos  w=8u  l=1u  ng=2

xdut    lp  ln  iref  dh  dl  ref  vdd_dut  0  lcvco_pkdet

* comparator inputs, one PMOS gate each, two on REF
xmldh   vdd  dh   vdd  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xmldl   vdd  dl   vdd  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xmlr1   vdd  ref  vdd  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xmlr2   vdd  ref  vdd  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1

.control
save v(vdd) v(lp) v(ln) v(dh) v(dl) v(ref) vidd#branch

* ----------------------------------------------------------------------------
* Gate load on LP at zero swing
* ----------------------------------------------------------------------------
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 960meg 960meg
let pkdet_cin_ff = -imag(v(lp)) / (100 * 2 * pi * 960e6) * 1e15
print pkdet_cin_ff

* ----------------------------------------------------------------------------
* Swing program
* ----------------------------------------------------------------------------
tran 20p 7.8u 0 40p

* block current at 0.4 V of swing
meas tran idd_start AVG i(vidd) FROM=0.2u TO=0.3u
let pkdet_current_ua = 1e6 * idd_start
print pkdet_current_ua

* Thresholds on the ramp. Each is the peak of V(LP,LN) over the period
* that ends at the crossing.
let swing = v(lp) - v(ln)
meas tran t_low WHEN v(dl)=v(ref) RISE=1 TD=0.3u
meas tran t_high WHEN v(dh)=v(ref) RISE=1 TD=0.3u
let t_low_start = t_low - 1 / 960e6
let t_high_start = t_high - 1 / 960e6
meas tran pkdet_low_v MAX swing FROM=$&t_low_start TO=$&t_low
meas tran pkdet_high_v MAX swing FROM=$&t_high_start TO=$&t_high
print pkdet_low_v
print pkdet_high_v
let pkdet_ratio = pkdet_high_v / pkdet_low_v
print pkdet_ratio

* common mode at each decision point, as its depth below VDD
meas tran ref_at_low FIND v(ref) AT=$&t_low
meas tran ref_at_high FIND v(ref) AT=$&t_high
let pkdet_cm_drop_v = $supply - ref_at_low
print pkdet_cm_drop_v
let pkdet_cm_drop_v = $supply - ref_at_high
print pkdet_cm_drop_v

* Settling after the step up and the step down: the last time in each hold
* at which DL or DH is more than 5 mV from its level over the hold's last
* 100 ns. A crossing of the band edge is not used, because ripple can cross
* it again after the step.
meas tran dl_up AVG v(dl) FROM=6.2u TO=6.3u
meas tran dh_up AVG v(dh) FROM=6.2u TO=6.3u
meas tran dl_down AVG v(dl) FROM=7.7u TO=7.8u
meas tran dh_down AVG v(dh) FROM=7.7u TO=7.8u
let in_up = (time gt 4.8u) * (time lt 6.3u)
let in_down = (time gt 6.3u) * (time lt 7.8u)
let off_up = (abs(v(dl) - dl_up) gt 5e-3) + (abs(v(dh) - dh_up) gt 5e-3)
let off_down = (abs(v(dl) - dl_down) gt 5e-3) + (abs(v(dh) - dh_down) gt 5e-3)
let settle_up = vecmax(time * in_up * (off_up gt 0)) - 4.8u
let settle_down = vecmax(time * in_down * (off_down gt 0)) - 6.3u
let pkdet_settle_ns = 1e9 * (settle_up + settle_down + abs(settle_up - settle_down)) / 2
print pkdet_settle_ns

* ripple on the taps over the last 100 ns of both holds
meas tran dl_ripple_up PP v(dl) FROM=6.2u TO=6.3u
meas tran dh_ripple_up PP v(dh) FROM=6.2u TO=6.3u
meas tran ref_ripple_up PP v(ref) FROM=6.2u TO=6.3u
meas tran dl_ripple_down PP v(dl) FROM=7.7u TO=7.8u
meas tran dh_ripple_down PP v(dh) FROM=7.7u TO=7.8u
meas tran ref_ripple_down PP v(ref) FROM=7.7u TO=7.8u
let ripples = vector(6)
let ripples[0] = dl_ripple_up
let ripples[1] = dh_ripple_up
let ripples[2] = ref_ripple_up
let ripples[3] = dl_ripple_down
let ripples[4] = dh_ripple_down
let ripples[5] = ref_ripple_down
let pkdet_ripple_mv = 1e3 * vecmax(ripples)
print pkdet_ripple_mv
.endc

.end

lcvco_bank capacitance, loss, bias settling and stress bench
* ----------------------------------------------------------------------
* bank_ac.sp
* Bank AC capacitance, Q, bias settling and device stress
* ----------------------------------------------------------------------
* Corner lines (tt shown): swap mos_tt/res_typ/cap_typ, .temp and vdd
* for ss_cold (mos_ss res_wcs cap_wcs, -40, 1.08) or ff_hot (mos_ff
* res_bcs cap_bcs, 105, 1.32). Run from benches/ with the kit .spiceinit.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

.param vdd   = 1.2
.param v0    = 0
.param amp   = 0

.include ../cells/lcvco_bank.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* The tank nodes sit on the supply, as with the inductor center tap.
vsup   vdd  0    dc {vdd} pwl(0 {v0} 20n {vdd})
vlp    lp   vdd  dc 0 ac 0.5       sin(0 {amp} 960meg)
vln    ln   vdd  dc 0 ac 0.5 180   sin(0 {-amp} 960meg)

vb0    b0   0    dc 0
vb1    b1   0    dc 0
vb2    b2   0    dc 0
vb3    b3   0    dc 0
vb4    b4   0    dc 0

* enabled: EN on the supply, ENB at VSS
xbank  lp ln b0 b1 b2 b3 b4 vdd 0 vdd 0 lcvco_bank

* lone unit
vlpu   lpu  vdd  dc 0 ac 0.5
vlnu   lnu  vdd  dc 0 ac 0.5 180
vgu    gu   0    dc 0
vbu    bu   0    dc 0
xunit  lpu lnu gu bu 0 lcvco_bank_unit

.control
set vstress = 1.32

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
op
let vd   = v(vdd)
let vbg  = v(xbank.vb)
let ibg  = -i(vsup)
echo vdd_v = $&vd
echo vb_v = $&vbg
let vbr  = vbg/vd
set vdv = "$&vd"
set vbv = "$&vbg"
echo vb_ratio = $&vbr
let ibg_ua = ibg*1e6
echo vbgen_current_ua = $&ibg_ua

* ----------------------------------------------------------------------
* Lone unit, on and off
* ----------------------------------------------------------------------
alter @vgu[dc] = $vdv
alter @vbu[dc] = 0
ac lin 1 960meg 960meg
let y = (-i(vlpu) + i(vlnu))/2
let c = imag(y)/(2*pi*960e6)*1e15
echo unit_on_ff = $&c
ac lin 1 891meg 891meg
let y = (-i(vlpu) + i(vlnu))/2
let q = imag(y)/real(y)
echo unit_q_891 = $&q

alter @vgu[dc] = 0
alter @vbu[dc] = $vbv
ac lin 1 960meg 960meg
let y = (-i(vlpu) + i(vlnu))/2
let c = imag(y)/(2*pi*960e6)*1e15
let rp = 1/real(y)/1e3
echo unit_off_ff = $&c
echo unit_off_rp_kohm = $&rp

* ----------------------------------------------------------------------
* Bank capacitance at every code
* ----------------------------------------------------------------------
set clist = ( )
setplot const
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor((code - 16*bit4)/8)
  let bit2 = floor((code - 16*bit4 - 8*bit3)/4)
  let bit1 = floor((code - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let vbit0 = bit0*$vdv
  let vbit1 = bit1*$vdv
  let vbit2 = bit2*$vdv
  let vbit3 = bit3*$vdv
  let vbit4 = bit4*$vdv
  alter @vb0[dc] = $&vbit0
  alter @vb1[dc] = $&vbit1
  alter @vb2[dc] = $&vbit2
  alter @vb3[dc] = $&vbit3
  alter @vb4[dc] = $&vbit4
  ac lin 1 960meg 960meg
  let y = (-i(vlp) + i(vln))/2
  let c = imag(y)/(2*pi*960e6)
  let cff = c*1e15
  echo c_ff_code$&code = $&cff
  set cval = "$&c"
  set clist = ( $clist $cval )

  if code = 0
    let rp = 1/real(y)/1e3
    echo rp_code0_kohm = $&rp
  end
  if code = 31
    ac lin 1 891meg 891meg
    let y = (-i(vlp) + i(vln))/2
    let q = imag(y)/real(y)
    echo q_code31_891 = $&q
  end
  let code = code + 1
end

* ----------------------------------------------------------------------
* Frequency steps with a fixed rest of tank
* ----------------------------------------------------------------------
setplot new
let cb = vector(32)
let n = 0
foreach cv $clist
  let cb[n] = $cv
  let n = n + 1
end
let crest = 2.749e-12 - cb[16]
let ctot  = crest + cb
let f     = 1/(2*pi*sqrt(10e-9*ctot))
let step  = vector(31)
let n = 0
while n < 31
  let step[n] = (f[n] - f[n+1])/f[n]*100
  let n = n + 1
end
let lsb     = (cb[31] - cb[0])/31*1e15
let crest_f = crest*1e12
let f0      = f[0]/1e6
let f16     = f[16]/1e6
let f31     = f[31]/1e6
let smax    = vecmax(step)
let smin    = vecmin(step)
echo lsb_ff = $&lsb
echo c_rest_pf = $&crest_f
echo f_code0_mhz = $&f0
echo f_code16_mhz = $&f16
echo f_code31_mhz = $&f31
echo step_max_pct = $&smax
echo step_min_pct = $&smin

* ----------------------------------------------------------------------
* Bias settling from a supply ramp, code 0
* ----------------------------------------------------------------------
alterparam v0 = 0
alterparam amp = 0
reset
tran 0.2n 400n
let vbf    = v(xbank.vb)[length(time) - 1]
let err_vb = abs(v(xbank.vb) - vbf)/vbf
let err_a4 = abs(v(xbank.xb4u0.a) - vbf)/vbf
let err_a0 = abs(v(xbank.xb0u0.a) - vbf)/vbf
meas tran vb_settle_s when err_vb = 0.02 cross=LAST
meas tran a4_settle_s when err_a4 = 0.02 cross=LAST
meas tran a0_settle_s when err_a0 = 0.02 cross=LAST
let vbpk = vecmax(v(xbank.vb))
echo vb_final_v = $&vbf
echo vb_peak_v = $&vbpk

* ----------------------------------------------------------------------
* Stress, 0.9 V peak differential about the supply
* ----------------------------------------------------------------------
foreach scode 0 31
  let vs = $vstress*$scode/31
  alterparam vdd = $vstress
  alterparam v0 = $vstress
  alterparam amp = 0.45
  reset
  alter @vb0[dc] = $&vs
  alter @vb1[dc] = $&vs
  alter @vb2[dc] = $&vs
  alter @vb3[dc] = $&vs
  alter @vb4[dc] = $&vs
  tran 5p 12n 2n

  let pgs = 0
  let pds = 0
  let nodemin = 10
  foreach u xb4u0 xb4u1 xb4u2 xb4u3 xb4u4 xb4u5 xb4u6 xb4u7 xb4u8 xb4u9 xb4u10 xb4u11 xb4u12 xb4u13 xb4u14 xb4u15
    let t1 = vecmax(abs(v(b4) - v(xbank.{$u}.a)))
    let t2 = vecmax(abs(v(b4) - v(xbank.{$u}.b)))
    let t3 = vecmax(abs(v(xbank.{$u}.a) - v(xbank.{$u}.b)))
    let t4 = vecmin(v(xbank.{$u}.a))
    let pgs = t1 gt pgs ? t1 : pgs
    let pgs = t2 gt pgs ? t2 : pgs
    let pds = t3 gt pds ? t3 : pds
    let nodemin = t4 lt nodemin ? t4 : nodemin
  end
  foreach u xb3u0 xb3u1 xb3u2 xb3u3 xb3u4 xb3u5 xb3u6 xb3u7
    let t1 = vecmax(abs(v(b3) - v(xbank.{$u}.a)))
    let t2 = vecmax(abs(v(b3) - v(xbank.{$u}.b)))
    let t3 = vecmax(abs(v(xbank.{$u}.a) - v(xbank.{$u}.b)))
    let t4 = vecmin(v(xbank.{$u}.a))
    let pgs = t1 gt pgs ? t1 : pgs
    let pgs = t2 gt pgs ? t2 : pgs
    let pds = t3 gt pds ? t3 : pds
    let nodemin = t4 lt nodemin ? t4 : nodemin
  end
  foreach u xb2u0 xb2u1 xb2u2 xb2u3
    let t1 = vecmax(abs(v(b2) - v(xbank.{$u}.a)))
    let t2 = vecmax(abs(v(b2) - v(xbank.{$u}.b)))
    let t3 = vecmax(abs(v(xbank.{$u}.a) - v(xbank.{$u}.b)))
    let t4 = vecmin(v(xbank.{$u}.a))
    let pgs = t1 gt pgs ? t1 : pgs
    let pgs = t2 gt pgs ? t2 : pgs
    let pds = t3 gt pds ? t3 : pds
    let nodemin = t4 lt nodemin ? t4 : nodemin
  end
  foreach u xb1u0 xb1u1
    let t1 = vecmax(abs(v(b1) - v(xbank.{$u}.a)))
    let t2 = vecmax(abs(v(b1) - v(xbank.{$u}.b)))
    let t3 = vecmax(abs(v(xbank.{$u}.a) - v(xbank.{$u}.b)))
    let t4 = vecmin(v(xbank.{$u}.a))
    let pgs = t1 gt pgs ? t1 : pgs
    let pgs = t2 gt pgs ? t2 : pgs
    let pds = t3 gt pds ? t3 : pds
    let nodemin = t4 lt nodemin ? t4 : nodemin
  end
  let t1 = vecmax(abs(v(b0) - v(xbank.xb0u0.a)))
  let t2 = vecmax(abs(v(b0) - v(xbank.xb0u0.b)))
  let t3 = vecmax(abs(v(xbank.xb0u0.a) - v(xbank.xb0u0.b)))
  let t4 = vecmin(v(xbank.xb0u0.a))
  let pgs = t1 gt pgs ? t1 : pgs
  let pgs = t2 gt pgs ? t2 : pgs
  let pds = t3 gt pds ? t3 : pds
  let nodemin = t4 lt nodemin ? t4 : nodemin

  * bias complements and level generator
  let pbias = 0
  foreach k 0 1 2 3 4
    let t1 = vecmax(abs(v(b$k) - v(xbank.bias$k)))
    let t2 = vecmax(abs(v(b$k) - v(xbank.vb)))
    let t3 = vecmax(abs(v(xbank.vb) - v(xbank.bias$k)))
    let t4 = vecmax(abs(v(xbank.bias$k)))
    let pbias = t1 gt pbias ? t1 : pbias
    let pbias = t2 gt pbias ? t2 : pbias
    let pbias = t3 gt pbias ? t3 : pbias
    let pbias = t4 gt pbias ? t4 : pbias
  end
  let t1 = vecmax(abs(v(xbank.vref) - v(xbank.vg)))
  let t2 = vecmax(abs(v(xbank.vb) - v(xbank.vg)))
  let t3 = vecmax(abs(v(xbank.vb) - v(xbank.vx)))
  let t4 = vecmax(abs(v(xbank.vg) - v(xbank.vx)))
  let pbias = t1 gt pbias ? t1 : pbias
  let pbias = t2 gt pbias ? t2 : pbias
  let pbias = t3 gt pbias ? t3 : pbias
  let pbias = t4 gt pbias ? t4 : pbias

  let vdiff = vecmax(v(lp) - v(ln))
  echo vdiff_pk_v_code$scode = $&vdiff
  echo switch_vg_pk_v_code$scode = $&pgs
  echo switch_vds_pk_v_code$scode = $&pds
  echo switch_node_min_v_code$scode = $&nodemin
  echo bias_pk_v_code$scode = $&pbias
end
.endc

.end

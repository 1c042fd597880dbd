lcvco squaring buffer and divider chain bench

* ----------------------------------------------------------------------------
* buffer_divider.sp  sqbuf and two tspc_div2 from a supply ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* Run through `signoff sim records/records.toml buffer_divider`, which sets
* the models, temperature and supply of the corner; run alone, it is tt at
* 27 C.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* ----------------------------------------------------------------------------
* Stimulus and windows
* ----------------------------------------------------------------------------
.param fin=960e6  vpk=0.6  rsrc=100
.param tin={1/fin}  tmeas=100n  ncyc=24
.param tend={tmeas+ncyc*4*tin}
.param vmid={vdd/2}

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/sqbuf.spice
.include ../cells/tspc_div2.spice

* ----------------------------------------------------------------------------
* Supply ramp and split supplies
* ----------------------------------------------------------------------------
VSUP    SUP      0        PWL(0 0 20n {vdd})
RSUP    SUP      VDD      1
VIBUF   VDD      VDD_BUF  0
VIDIV   VDD      VDD_DIV  0

* ----------------------------------------------------------------------------
* Tank swing about VDD
* ----------------------------------------------------------------------------
VSRCP   SRCP     VDD      SIN(0 {vpk/2} {fin} 0 0 0)
VSRCN   SRCN     VDD      SIN(0 {vpk/2} {fin} 0 0 180)
RSRCP   SRCP     LP       {rsrc}
RSRCN   SRCN     LN       {rsrc}

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
* EN high, taken ahead of the current sensors
XBUF    LP     LN   CK1  VDD  VDD_BUF  0  sqbuf
XDIV1   CK1    CK2       VDD  VDD_DIV  0  tspc_div2
XDIV2   CK2    CK4       VDD  VDD_DIV  0  tspc_div2
* the kit cell lists Y before A
XLOAD   CK4_N  CK4  VDD  0           sg13g2_inv_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12
.tran 2p {tend+2n} 0 5p

* ----------------------------------------------------------------------------
* CK1 duty, one cycle after settling
* ----------------------------------------------------------------------------
.meas tran ck1_rise    WHEN v(ck1)=vmid RISE=1 TD=tmeas
.meas tran ck1_fall    WHEN v(ck1)=vmid FALL=1 TD=tmeas
.meas tran ck1_rise2   WHEN v(ck1)=vmid RISE=2 TD=tmeas
.meas tran ck1_period  param='ck1_rise2-ck1_rise'
.meas tran ck1_high    param='ck1_fall>ck1_rise ? ck1_fall-ck1_rise : ck1_fall-ck1_rise+ck1_period'
.meas tran duty_pct    param='100*ck1_high/ck1_period'

* ----------------------------------------------------------------------------
* Division ratio
* ----------------------------------------------------------------------------
.meas tran ck4_span    TRIG v(ck4) VAL=vmid RISE=1 TD=tmeas TARG v(ck4) VAL=vmid RISE=21 TD=tmeas
.meas tran ratio       param='ck4_span/20/tin'

* ----------------------------------------------------------------------------
* CK4 levels, sampled mid-phase on CK2 falling edges
* ----------------------------------------------------------------------------
.meas tran ck4_s1      FIND v(ck4) WHEN v(ck2)=vmid FALL=1 TD=tmeas
.meas tran ck4_s2      FIND v(ck4) WHEN v(ck2)=vmid FALL=2 TD=tmeas
.meas tran ck4_s3      FIND v(ck4) WHEN v(ck2)=vmid FALL=3 TD=tmeas
.meas tran ck4_s4      FIND v(ck4) WHEN v(ck2)=vmid FALL=4 TD=tmeas
.meas tran ck4_high    param='min(max(ck4_s1,ck4_s2),max(ck4_s3,ck4_s4))'
.meas tran ck4_low     param='max(min(ck4_s1,ck4_s2),min(ck4_s3,ck4_s4))'
.meas tran out_swing_pct param='100*(ck4_high-ck4_low)/vdd'

* ----------------------------------------------------------------------------
* CK1 reach
* ----------------------------------------------------------------------------
.meas tran ck1_max     MAX v(ck1) FROM=tmeas TO=tend
.meas tran ck1_min     MIN v(ck1) FROM=tmeas TO=tend
.meas tran ck1_swing_pct param='100*(min(ck1_max,vdd)-max(ck1_min,0))/vdd'

* ----------------------------------------------------------------------------
* Input coupling and self-bias
* ----------------------------------------------------------------------------
.meas tran inp_max     MAX v(xbuf.inp) FROM=tmeas TO=tend
.meas tran inp_min     MIN v(xbuf.inp) FROM=tmeas TO=tend
.meas tran lp_max      MAX v(lp) FROM=tmeas TO=tend
.meas tran lp_min      MIN v(lp) FROM=tmeas TO=tend
.meas tran couple_pct  param='100*(inp_max-inp_min)/(lp_max-lp_min)'

* Bias at 30 ns against its settled value, ten input cycles each
.meas tran inp_early   AVG v(xbuf.inp) FROM=30n TO='30n+10*tin'
.meas tran inp_late    AVG v(xbuf.inp) FROM=tmeas TO='tmeas+10*tin'
.meas tran bias_err_mv param='1000*(inp_early-inp_late)'

* ----------------------------------------------------------------------------
* Supply currents over whole CK4 cycles
* ----------------------------------------------------------------------------
.meas tran i_buf       AVG i(vibuf) FROM=tmeas TO=tend
.meas tran i_div       AVG i(vidiv) FROM=tmeas TO=tend
.meas tran i_buf_ua    param='1e6*i_buf'
.meas tran i_div_ua    param='1e6*i_div'

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
.meas tran ck1_first   WHEN v(ck1)=vmid FALL=1
.meas tran ck1_first_ns param='1e9*ck1_first'

* ----------------------------------------------------------------------------
* Divider device stress over the whole run
* ----------------------------------------------------------------------------
* Largest of |Vgs|, |Vgd| and |Vds| for each device, limit 1.5 V
.meas tran div1_xm1  MAX par('max(max(abs(v(xdiv1.d)-v(vdd)),abs(v(xdiv1.d)-v(xdiv1.s1))),abs(v(xdiv1.s1)-v(vdd)))')
.meas tran div1_xm2  MAX par('max(max(abs(v(ck1)-v(xdiv1.s1)),abs(v(ck1)-v(xdiv1.a))),abs(v(xdiv1.a)-v(xdiv1.s1)))')
.meas tran div1_xm3  MAX par('max(max(abs(v(xdiv1.d)),abs(v(xdiv1.d)-v(xdiv1.a))),abs(v(xdiv1.a)))')
.meas tran div1_xm4  MAX par('max(max(abs(v(ck1)-v(vdd)),abs(v(ck1)-v(xdiv1.b))),abs(v(xdiv1.b)-v(vdd)))')
.meas tran div1_xm5  MAX par('max(max(abs(v(xdiv1.a)-v(xdiv1.s2)),abs(v(xdiv1.a)-v(xdiv1.b))),abs(v(xdiv1.b)-v(xdiv1.s2)))')
.meas tran div1_xm6  MAX par('max(max(abs(v(ck1)),abs(v(ck1)-v(xdiv1.s2))),abs(v(xdiv1.s2)))')
.meas tran div1_xm7  MAX par('max(max(abs(v(xdiv1.b)-v(vdd)),abs(v(xdiv1.b)-v(xdiv1.d))),abs(v(xdiv1.d)-v(vdd)))')
.meas tran div1_xm8  MAX par('max(max(abs(v(ck1)-v(xdiv1.s3)),abs(v(ck1)-v(xdiv1.d))),abs(v(xdiv1.d)-v(xdiv1.s3)))')
.meas tran div1_xm9  MAX par('max(max(abs(v(xdiv1.b)),abs(v(xdiv1.b)-v(xdiv1.s3))),abs(v(xdiv1.s3)))')
.meas tran div1_xm10 MAX par('max(max(abs(v(xdiv1.d)-v(vdd)),abs(v(xdiv1.d)-v(ck2))),abs(v(ck2)-v(vdd)))')
.meas tran div1_xm11 MAX par('max(max(abs(v(xdiv1.d)),abs(v(xdiv1.d)-v(ck2))),abs(v(ck2)))')
.meas tran div2_xm1  MAX par('max(max(abs(v(xdiv2.d)-v(vdd)),abs(v(xdiv2.d)-v(xdiv2.s1))),abs(v(xdiv2.s1)-v(vdd)))')
.meas tran div2_xm2  MAX par('max(max(abs(v(ck2)-v(xdiv2.s1)),abs(v(ck2)-v(xdiv2.a))),abs(v(xdiv2.a)-v(xdiv2.s1)))')
.meas tran div2_xm3  MAX par('max(max(abs(v(xdiv2.d)),abs(v(xdiv2.d)-v(xdiv2.a))),abs(v(xdiv2.a)))')
.meas tran div2_xm4  MAX par('max(max(abs(v(ck2)-v(vdd)),abs(v(ck2)-v(xdiv2.b))),abs(v(xdiv2.b)-v(vdd)))')
.meas tran div2_xm5  MAX par('max(max(abs(v(xdiv2.a)-v(xdiv2.s2)),abs(v(xdiv2.a)-v(xdiv2.b))),abs(v(xdiv2.b)-v(xdiv2.s2)))')
.meas tran div2_xm6  MAX par('max(max(abs(v(ck2)),abs(v(ck2)-v(xdiv2.s2))),abs(v(xdiv2.s2)))')
.meas tran div2_xm7  MAX par('max(max(abs(v(xdiv2.b)-v(vdd)),abs(v(xdiv2.b)-v(xdiv2.d))),abs(v(xdiv2.d)-v(vdd)))')
.meas tran div2_xm8  MAX par('max(max(abs(v(ck2)-v(xdiv2.s3)),abs(v(ck2)-v(xdiv2.d))),abs(v(xdiv2.d)-v(xdiv2.s3)))')
.meas tran div2_xm9  MAX par('max(max(abs(v(xdiv2.b)),abs(v(xdiv2.b)-v(xdiv2.s3))),abs(v(xdiv2.s3)))')
.meas tran div2_xm10 MAX par('max(max(abs(v(xdiv2.d)-v(vdd)),abs(v(xdiv2.d)-v(ck4))),abs(v(ck4)-v(vdd)))')
.meas tran div2_xm11 MAX par('max(max(abs(v(xdiv2.d)),abs(v(xdiv2.d)-v(ck4))),abs(v(ck4)))')
.meas tran div1_stress param='max(max(max(max(max(max(max(max(max(max(div1_xm1,div1_xm2),div1_xm3),div1_xm4),div1_xm5),div1_xm6),div1_xm7),div1_xm8),div1_xm9),div1_xm10),div1_xm11)'
.meas tran div2_stress param='max(max(max(max(max(max(max(max(max(max(div2_xm1,div2_xm2),div2_xm3),div2_xm4),div2_xm5),div2_xm6),div2_xm7),div2_xm8),div2_xm9),div2_xm10),div2_xm11)'
.meas tran stress_v    param='max(div1_stress,div2_stress)'

.end

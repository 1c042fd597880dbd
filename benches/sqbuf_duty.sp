lcvco squaring buffer alone: CK1 duty and overshoot into one divider

* ----------------------------------------------------------------------------
* sqbuf_duty.sp  CK1 duty and overshoot at 1010 MHz
* ----------------------------------------------------------------------------

.include ../cells/sqbuf.spice
.include ../cells/tspc_div2.spice

* ----------------------------------------------------------------------------
* Stimulus and windows
* ----------------------------------------------------------------------------
.param fin=1010e6  vpk=0.4  rsrc=100
.param tin={1/fin}  tmeas=60n  ncyc=10
.param tend={tmeas+ncyc*tin}
.param vmid={vdd/2}

* supply ramp, buffer current sensed apart
vsup    vdd      0        PWL(0 0 10n {vdd})
vibuf   vdd      vdd_buf  0

* tank swing about VDD
vsrcp   srcp     vdd      SIN(0 {vpk/2} {fin} 0 0 0)
vsrcn   srcn     vdd      SIN(0 {vpk/2} {fin} 0 0 180)
rsrcp   srcp     lp       {rsrc}
rsrcn   srcn     ln       {rsrc}

* ----------------------------------------------------------------------------
* Buffer and its load, EN high
* ----------------------------------------------------------------------------
xbuf    lp  ln  ck1  vdd  vdd_buf  0  sqbuf
xdiv    ck1  ck2  vdd  vdd  0  tspc_div2

.tran 2p {tend+1n} 0 5p

* ----------------------------------------------------------------------------
* Duty, one cycle after settling
* ----------------------------------------------------------------------------
.meas tran ck1_rise    WHEN v(ck1)=vmid RISE=1 TD=tmeas
.meas tran ck1_fall    WHEN v(ck1)=vmid FALL=1 TD=tmeas
.meas tran ck1_rise2   WHEN v(ck1)=vmid RISE=2 TD=tmeas
.meas tran ck1_period  param='ck1_rise2-ck1_rise'
.meas tran ck1_high    param='ck1_fall>ck1_rise ? ck1_fall-ck1_rise : ck1_fall-ck1_rise+ck1_period'
.meas tran duty_pct    param='100*ck1_high/ck1_period'

* ----------------------------------------------------------------------------
* Reach past the rails over the window
* ----------------------------------------------------------------------------
.meas tran ck1_max     MAX v(ck1) FROM=tmeas TO=tend
.meas tran ck1_min     MIN v(ck1) FROM=tmeas TO=tend
.meas tran ck1_overshoot_mv param='1000*max(ck1_max-vdd,-ck1_min)'

* ----------------------------------------------------------------------------
* Buffer supply current over the window
* ----------------------------------------------------------------------------
.meas tran i_buf       AVG i(vibuf) FROM=tmeas TO=tend
.meas tran i_buf_ua    param='1e6*i_buf'

.end

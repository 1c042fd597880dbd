* ----------------------------------------------------------------------------
* sources.spice  bench supply, reference, tuning and code sources
* ----------------------------------------------------------------------------
* The supply vdd comes from the signoff header. iref, kick, vstep, tstep
* and the sleep are bench conditions (conditions.spice) that the header may
* set,
* and vtune, ramp (1: supply ramp from 0, 0: DC supply and a start from the
* operating point) and the code bits b0..b4 are set by each bench. The
* tail code's bits a0..a2 follow amp.

* supply, reference and code
.if (ramp == 1)
vsup   sup  0     pwl(0 0 20n {vdd})
irf    vdd  iref  pwl(0 0 20n {iref} {sleep_from} {iref} {sleep_from+100p} 0
+                     {sleep_to-ahead} 0 {sleep_to-ahead+100p} {iref})
ven    ens  0     pwl(0 0 20n {vdd} {sleep_from} {vdd} {sleep_from+100p} 0
+                     {sleep_to} 0 {sleep_to+100p} {vdd})
vb0    bs0  0     pwl(0 0 20n {vdd*b0})
vb1    bs1  0     pwl(0 0 20n {vdd*b1})
vb2    bs2  0     pwl(0 0 20n {vdd*b2})
vb3    bs3  0     pwl(0 0 20n {vdd*b3})
vb4    bs4  0     pwl(0 0 20n {vdd*b4})
va0    as0  0     pwl(0 0 20n {vdd*(amp-2*floor(amp/2))})
va1    as1  0     pwl(0 0 20n {vdd*(floor(amp/2)-2*floor(amp/4))})
va2    as2  0     pwl(0 0 20n {vdd*floor(amp/4)})
ikick  0    kick  pwl(0 0 20n 0 {20n+100p} {kick} {21n+100p} {kick} {21n+200p} 0
+                     {sleep_to} 0 {sleep_to+100p} {kick} {sleep_to+1n+100p} {kick}
+                     {sleep_to+1n+200p} 0)
.else
vsup   sup  0     dc {vdd}  pulse({vdd} {vdd+vstep} {tstep} 100p 100p 1 2)
irf    vdd  iref  dc {iref}
ven    ens  0     dc {vdd}
vb0    bs0  0     dc {vdd*b0}
vb1    bs1  0     dc {vdd*b1}
vb2    bs2  0     dc {vdd*b2}
vb3    bs3  0     dc {vdd*b3}
vb4    bs4  0     dc {vdd*b4}
va0    as0  0     dc {vdd*(amp-2*floor(amp/2))}
va1    as1  0     dc {vdd*(floor(amp/2)-2*floor(amp/4))}
va2    as2  0     dc {vdd*floor(amp/4)}
ikick  0    kick  pulse(0 {kick} 1n 100p 100p 1n 1)
.endif
rsup   sup  vdd  1
rb0    bs0  b0   1k
rb1    bs1  b1   1k
rb2    bs2  b2   1k
rb3    bs3  b3   1k
rb4    bs4  b4   1k
ra0    as0  a0   1k
ra1    as1  a1   1k
ra2    as2  a2   1k
ren    ens  en   1k

* The amplitude comparators' clock rests low, so both stay in reset; the
* clocked loop is run by the amplitude record.
vck    cks    0      dc 0
rck    cks    clk    1k

* tuning input
vtn    tn0    0      dc {vtune}
rtn    tn0    vtune  1k
ctn    vtune  0      10p

* start-up kick for 1 ns through 1 kohm
rkick  kick  lp  1k

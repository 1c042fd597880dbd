* ----------------------------------------------------------------------
* lcvco_bank.spice
* Five-bit switched MIM bank with mid-rail off bias
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Unit cell
* ----------------------------------------------------------------------
.subckt lcvco_bank_unit LP LN G BIAS VSS

* coupling capacitors
xcp      LP     A                    cap_cmim      w=6.48u   l=6.48u            ; 64 fF, 32 fF in series
xcn      LN     B                    cap_cmim      w=6.48u   l=6.48u            ; 64 fF

* switch
xsw      A      G      B      VSS    sg13_lv_nmos  w=16u     l=0.13u   ng=4     ; unit Q about 130 on, 5 fF off

* off bias
* Each side is 200k in three bars. A longer bar adds no parallel resistance
* at 960 MHz, because its own capacitance shunts it, and only slows the bias.
xra1     A      ra1    VSS           rhigh         w=0.5u    l=20.45u           ; 66.7k
xra2     ra1    ra2    VSS           rhigh         w=0.5u    l=20.45u
xra3     ra2    BIAS   VSS           rhigh         w=0.5u    l=20.45u
xrb1     B      rb1    VSS           rhigh         w=0.5u    l=20.45u           ; 66.7k
xrb2     rb1    rb2    VSS           rhigh         w=0.5u    l=20.45u
xrb3     rb2    BIAS   VSS           rhigh         w=0.5u    l=20.45u
.ends lcvco_bank_unit

* ----------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------
.subckt lcvco_bank LP LN B0 B1 B2 B3 B4 EN ENB VDD VSS

* fixed capacitance
* sized last, so that code 16 lands on 960 MHz at tt. It grew from 17.82 um
* when 33 fF of wiring across LP and LN came out of the drawn core.
xcfp     LP     LN                   cap_cmim      w=18.14u  l=18.14u           ; 0.496 pF
xcfn     LN     LP                   cap_cmim      w=18.14u  l=18.14u           ; 0.496 pF, mirrored plates

* bias complements
xin0     BIAS0  B0     VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u            ; holds BIAS at 0, no DC load
xip0     BIAS0  B0     VB     VB     sg13_lv_pmos  w=0.5u    l=0.13u            ; width follows the bit weight, carries the start-up charge
xin1     BIAS1  B1     VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xip1     BIAS1  B1     VB     VB     sg13_lv_pmos  w=1u      l=0.13u
xin2     BIAS2  B2     VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xip2     BIAS2  B2     VB     VB     sg13_lv_pmos  w=2u      l=0.13u
xin3     BIAS3  B3     VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xip3     BIAS3  B3     VB     VB     sg13_lv_pmos  w=4u      l=0.13u
xin4     BIAS4  B4     VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xip4     BIAS4  B4     VB     VB     sg13_lv_pmos  w=8u      l=0.13u

* sleep pull-downs
* With VB at VSS an off bit's PMOS complement stops at |Vtp|, and its units'
* switch nodes then leak down for microseconds through their MIMs from the
* tank, about 1.5 uA at tt. These hold every BIAS at VSS in sleep.
xis0     BIAS0  ENB    VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u            ; 600k of bars dominate, minimum is enough
xis1     BIAS1  ENB    VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xis2     BIAS2  ENB    VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xis3     BIAS3  ENB    VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u
xis4     BIAS4  ENB    VSS    VSS    sg13_lv_nmos  w=0.5u    l=0.13u

* bit 4
xb4u0    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u1    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u2    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u3    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u4    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u5    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u6    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u7    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u8    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u9    LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u10   LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u11   LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u12   LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u13   LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u14   LP     LN     B4     BIAS4  VSS    lcvco_bank_unit
xb4u15   LP     LN     B4     BIAS4  VSS    lcvco_bank_unit

* bit 3
xb3u0    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u1    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u2    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u3    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u4    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u5    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u6    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit
xb3u7    LP     LN     B3     BIAS3  VSS    lcvco_bank_unit

* bit 2
xb2u0    LP     LN     B2     BIAS2  VSS    lcvco_bank_unit
xb2u1    LP     LN     B2     BIAS2  VSS    lcvco_bank_unit
xb2u2    LP     LN     B2     BIAS2  VSS    lcvco_bank_unit
xb2u3    LP     LN     B2     BIAS2  VSS    lcvco_bank_unit

* bit 1
xb1u0    LP     LN     B1     BIAS1  VSS    lcvco_bank_unit
xb1u1    LP     LN     B1     BIAS1  VSS    lcvco_bank_unit

* bit 0
xb0u0    LP     LN     B0     BIAS0  VSS    lcvco_bank_unit

* off bias level
* A replica follower with a shunt holds VB. At code 0 the off units return
* about 1.5 pC through their bias bars after a supply ramp, and the shunt
* sinks it, which a 10 uA divider alone cannot do within 50 ns.
* VB is the loop's dominant pole. Its 4 pF puts that pole lowest at code 31,
* where no off unit loads it, and the 25k at VX keeps the second pole far
* above, so VB settles without ringing after a step. The 20 uA feed restores
* the charge that the units of a bit draw from VB when it turns off, because
* the loop itself can only sink.
xrra     DIVTOP VREF   VSS           rhigh         w=0.5u    l=49.3u            ; 160k
xrrc     VREF   VSS    VSS           rhigh         w=0.5u    l=74.0u            ; 240k, 0.6 VDD less the replica share
xmr      VG     VG     VREF   VREF   sg13_lv_pmos  w=0.25u   l=0.5u             ; a sixteenth of xmf at a sixteenth of its current
xrrb     VG     VSS    VSS           rhigh         w=0.5u    l=131.5u           ; 426k, about 0.75 uA
xmf      VX     VG     VB     VB     sg13_lv_pmos  w=4u      l=0.5u             ; follower
xrx      VX     VSS    VSS           rhigh         w=0.5u    l=7.7u             ; 25k, about 12 uA
xmsh     VB     VX     VSS    VSS    sg13_lv_nmos  w=20u     l=0.13u   ng=4     ; sinks over 100 uA on the ramp
xrpu     FEEDTOP VB    VSS           rhigh         w=0.5u    l=7.4u             ; 24k feed, 20 uA, restores VB after a code change
xcvt1    VDD    VB                   cap_cmim      w=28.28u  l=28.28u           ; 2 x 1.2 pF, with xcvb keeps VB at 0.6 VDD on the ramp
xcvt2    VDD    VB                   cap_cmim      w=28.28u  l=28.28u
xcvb1    VB     VSS                  cap_cmim      w=23.09u  l=23.09u           ; 2 x 0.8 pF
xcvb2    VB     VSS                  cap_cmim      w=23.09u  l=23.09u

* sleep
* The divider's switch also starves the replica, whose only supply is VREF,
* and the follower and shunt carry nothing once VB is held at VSS.
xmdivon  DIVTOP ENB    VDD    VDD    sg13_lv_pmos  w=4u      l=0.13u            ; 0.5k in series with 400k, VB 0.15% low
xmfeedon FEEDTOP ENB   VDD    VDD    sg13_lv_pmos  w=4u      l=0.13u            ; 0.5k in series with the 24k feed
xmvbclamp VB    ENB    VSS    VSS    sg13_lv_nmos  w=1u      l=0.13u            ; empties VB's 8 pF within 50 ns

* restart helper
* The loop only sinks, so after a sleep VB is brought up by two PMOS in
* series beside the feed, on while EN is high and the delayed EN still low.
* The upper gate follows the RC node, so the helper fades out instead of
* stopping. VB then comes down to its run value from above, which the shunt
* corrects within nanoseconds, while the off units' nodes fill; a VB left
* below it would wait on the feed alone, about 200 ns.
xrdelay  EN     ENDELAY VSS          rhigh         w=0.5u    l=61.6u            ; 200k
xcdelay  ENDELAY VSS                 cap_cmim      w=14.5u   l=14.5u            ; 0.32 pF, 64 ns with xrdelay, scales with the bias bars
xmhelpa  HELPMID ENDELAY VDD  VDD    sg13_lv_pmos  w=4u      l=0.13u            ; with xmhelpb about 1k fully on, VB up within 10 ns at tt
xmhelpb  VB     ENB    HELPMID VDD   sg13_lv_pmos  w=4u      l=0.13u            ; as xmhelpa, below it so that HELPMID sits at VDD in sleep
.ends lcvco_bank

* lcvco steps: AC resonance of the tank at every code
* ----------------------------------------------------------------------------
* steps.sp  bank steps and common-mode resonance
* ----------------------------------------------------------------------------
* The tank is the core with its inductor and the buffer and wire loads, at
* the operating point and VTUNE 0.6 V, without the dividers (tank.spice).
* Each code's frequency is where the imaginary part of the admittance
* between LP and LN crosses zero; 12.5 MHz between points puts the
* interpolation error near 0.01 MHz. A step is positive when the frequency
* falls as the code rises. Sources are altered in place, so one sample keeps
* its mismatch through every code.

.include tank.spice

.param vdd=1.2 vtune=0.6 ramp=0
.param b0=0 b1=0 b2=0 b3=0 b4=0

* differential drive, or common-mode drive into both nodes
iacd  ln  lp  dc 0  ac 1
iacp  0   lp  dc 0  ac 0
iacn  0   ln  dc 0  ac 0

.control
let fres = vector(32)
let fdiff = vector(4)
let ratio = vector(4)

* differential resonance at every code
op
let supply = v(sup)
set supply = "$&supply"

alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim0 = imag(1/(v(lp)-v(ln)))
meas ac fac0 when yim0=0 cross=1
let fres[0] = fac0
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim1 = imag(1/(v(lp)-v(ln)))
meas ac fac1 when yim1=0 cross=1
let fres[1] = fac1
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim2 = imag(1/(v(lp)-v(ln)))
meas ac fac2 when yim2=0 cross=1
let fres[2] = fac2
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim3 = imag(1/(v(lp)-v(ln)))
meas ac fac3 when yim3=0 cross=1
let fres[3] = fac3
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim4 = imag(1/(v(lp)-v(ln)))
meas ac fac4 when yim4=0 cross=1
let fres[4] = fac4
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim5 = imag(1/(v(lp)-v(ln)))
meas ac fac5 when yim5=0 cross=1
let fres[5] = fac5
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim6 = imag(1/(v(lp)-v(ln)))
meas ac fac6 when yim6=0 cross=1
let fres[6] = fac6
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim7 = imag(1/(v(lp)-v(ln)))
meas ac fac7 when yim7=0 cross=1
let fres[7] = fac7
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim8 = imag(1/(v(lp)-v(ln)))
meas ac fac8 when yim8=0 cross=1
let fres[8] = fac8
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim9 = imag(1/(v(lp)-v(ln)))
meas ac fac9 when yim9=0 cross=1
let fres[9] = fac9
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim10 = imag(1/(v(lp)-v(ln)))
meas ac fac10 when yim10=0 cross=1
let fres[10] = fac10
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim11 = imag(1/(v(lp)-v(ln)))
meas ac fac11 when yim11=0 cross=1
let fres[11] = fac11
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim12 = imag(1/(v(lp)-v(ln)))
meas ac fac12 when yim12=0 cross=1
let fres[12] = fac12
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim13 = imag(1/(v(lp)-v(ln)))
meas ac fac13 when yim13=0 cross=1
let fres[13] = fac13
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim14 = imag(1/(v(lp)-v(ln)))
meas ac fac14 when yim14=0 cross=1
let fres[14] = fac14
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=0
ac lin 41 750meg 1250meg
let yim15 = imag(1/(v(lp)-v(ln)))
meas ac fac15 when yim15=0 cross=1
let fres[15] = fac15
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim16 = imag(1/(v(lp)-v(ln)))
meas ac fac16 when yim16=0 cross=1
let fres[16] = fac16
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim17 = imag(1/(v(lp)-v(ln)))
meas ac fac17 when yim17=0 cross=1
let fres[17] = fac17
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim18 = imag(1/(v(lp)-v(ln)))
meas ac fac18 when yim18=0 cross=1
let fres[18] = fac18
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim19 = imag(1/(v(lp)-v(ln)))
meas ac fac19 when yim19=0 cross=1
let fres[19] = fac19
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim20 = imag(1/(v(lp)-v(ln)))
meas ac fac20 when yim20=0 cross=1
let fres[20] = fac20
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim21 = imag(1/(v(lp)-v(ln)))
meas ac fac21 when yim21=0 cross=1
let fres[21] = fac21
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim22 = imag(1/(v(lp)-v(ln)))
meas ac fac22 when yim22=0 cross=1
let fres[22] = fac22
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim23 = imag(1/(v(lp)-v(ln)))
meas ac fac23 when yim23=0 cross=1
let fres[23] = fac23
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim24 = imag(1/(v(lp)-v(ln)))
meas ac fac24 when yim24=0 cross=1
let fres[24] = fac24
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim25 = imag(1/(v(lp)-v(ln)))
meas ac fac25 when yim25=0 cross=1
let fres[25] = fac25
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim26 = imag(1/(v(lp)-v(ln)))
meas ac fac26 when yim26=0 cross=1
let fres[26] = fac26
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=0
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim27 = imag(1/(v(lp)-v(ln)))
meas ac fac27 when yim27=0 cross=1
let fres[27] = fac27
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim28 = imag(1/(v(lp)-v(ln)))
meas ac fac28 when yim28=0 cross=1
let fres[28] = fac28
alter vb0 dc=$supply
alter vb1 dc=0
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim29 = imag(1/(v(lp)-v(ln)))
meas ac fac29 when yim29=0 cross=1
let fres[29] = fac29
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim30 = imag(1/(v(lp)-v(ln)))
meas ac fac30 when yim30=0 cross=1
let fres[30] = fac30
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 41 750meg 1250meg
let yim31 = imag(1/(v(lp)-v(ln)))
meas ac fac31 when yim31=0 cross=1
let fres[31] = fac31

let steps = (fres[0,30] - fres[1,31]) / fres[1,31] * 100
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
print step_max_pct
print step_min_pct

* common-mode resonance at codes 0 and 31, VTUNE 0.2 and 1.0 V, the first
* peak of the common-mode impedance
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vtn dc=0.2
alter iacd acmag=1
alter iacp acmag=0
alter iacn acmag=0
ac lin 41 750meg 1250meg
let ydm0 = imag(1/(v(lp)-v(ln)))
meas ac fdm0 when ydm0=0 cross=1
let fdiff[0] = fdm0
alter iacd acmag=0
alter iacp acmag=1
alter iacn acmag=1
ac dec 50 1g 20g
let zcm0 = deriv(mag(v(lp)+v(ln)))
meas ac fcm0 when zcm0=0 fall=1
let ratio[0] = fcm0/(2*fdiff[0])

alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vtn dc=1.0
alter iacd acmag=1
alter iacp acmag=0
alter iacn acmag=0
ac lin 41 750meg 1250meg
let ydm1 = imag(1/(v(lp)-v(ln)))
meas ac fdm1 when ydm1=0 cross=1
let fdiff[1] = fdm1
alter iacd acmag=0
alter iacp acmag=1
alter iacn acmag=1
ac dec 50 1g 20g
let zcm1 = deriv(mag(v(lp)+v(ln)))
meas ac fcm1 when zcm1=0 fall=1
let ratio[1] = fcm1/(2*fdiff[1])

alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
alter vtn dc=0.2
alter iacd acmag=1
alter iacp acmag=0
alter iacn acmag=0
ac lin 41 750meg 1250meg
let ydm2 = imag(1/(v(lp)-v(ln)))
meas ac fdm2 when ydm2=0 cross=1
let fdiff[2] = fdm2
alter iacd acmag=0
alter iacp acmag=1
alter iacn acmag=1
ac dec 50 1g 20g
let zcm2 = deriv(mag(v(lp)+v(ln)))
meas ac fcm2 when zcm2=0 fall=1
let ratio[2] = fcm2/(2*fdiff[2])

alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
alter vtn dc=1.0
alter iacd acmag=1
alter iacp acmag=0
alter iacn acmag=0
ac lin 41 750meg 1250meg
let ydm3 = imag(1/(v(lp)-v(ln)))
meas ac fdm3 when ydm3=0 cross=1
let fdiff[3] = fdm3
alter iacd acmag=0
alter iacp acmag=1
alter iacn acmag=1
ac dec 50 1g 20g
let zcm3 = deriv(mag(v(lp)+v(ln)))
meas ac fcm3 when zcm3=0 fall=1
let ratio[3] = fcm3/(2*fdiff[3])

let cm_ratio = vecmin(ratio)
print cm_ratio
.endc
.end

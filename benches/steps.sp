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

.param vtune=0.6 ramp=0

* The datasheet's largest inductance from the inductor's center tap to the
* macro's VDD pins: it adds twice its value to each node's common-mode
* inductance.
.param lct=100p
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
let code = 0
op
let supply = v(sup)
set supply = "$&supply"

while code < 32
  let level0 = $supply * (code - 2 * floor(code / 2))
  let level1 = $supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = $supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = $supply * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = $supply * floor(code / 16)
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter vb2 dc=$&level2
  alter vb3 dc=$&level3
  alter vb4 dc=$&level4
  set index = "$&code"
  ac lin 41 750meg 1250meg
  let yim = imag(1/(v(lp)-v(ln)))
  meas ac fac$index when yim=0 cross=1
  let fres[code] = fac$index
  let code = code + 1
end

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

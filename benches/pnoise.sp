* lcvco pnoise: Leeson estimate at 1 MHz offset, code 16
* ----------------------------------------------------------------------------
* pnoise.sp  phase noise estimate from .noise and the AC tank Q
* ----------------------------------------------------------------------------
* An estimate, not a periodic noise analysis: ngspice has none, and its
* devices are silent in transient. The steps are
*   tank:   AC admittance between LP and LN with the tail off (IREF 0), so
*           f0, Rp = 1/G and Q = (f0/2)(dB/df)/G are the passive tank's
*   noise:  .noise at f0 with the tail on and a noiseless 50 ohm across the
*           tank, which swamps the pair's negative conductance; the noise
*           current is the output noise over |Z| of that same loaded tank
*   swing:  transient amplitude A at code 16, signal power A^2/(2 Rp)
*   Leeson: L = 10 log10(2 F k T / P (1 + (f0 / (2 Q df))^2)), with
*           F = i_n^2 / (4 k T / Rp) taken at the balanced operating point.
* The circuit is the tank of tank.spice, without the dividers.

.include tank.spice

.param vtune=0.6 ramp=0
.param b0=0 b1=0 b2=0 b3=0 b4=1

* differential test current and the noiseless load
iacd  ln  lp  dc 0 ac 1
rswamp  lp  ln  1e12  noisy=0

.control
* control variables outlive the plot that made them
op
let supply = v(sup)
set supply = "$&supply"

* tank Q at codes 0, 16 and 31, tail off
alter irf dc=0
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
ac lin 801 800meg 1200meg
let y0 = 1/(v(lp)-v(ln))
let b0im = imag(y0)
let b0slope = deriv(imag(y0))
let b0re = real(y0)
meas ac f0 when b0im=0 cross=1
meas ac g0 find b0re at=$&f0
meas ac s0 find b0slope at=$&f0
let q_tank0 = f0 / 2 * s0 / g0
print q_tank0

alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=$supply
ac lin 801 800meg 1200meg
let y16 = 1/(v(lp)-v(ln))
let b16im = imag(y16)
let b16slope = deriv(imag(y16))
let b16re = real(y16)
meas ac f16 when b16im=0 cross=1
meas ac g16 find b16re at=$&f16
meas ac s16 find b16slope at=$&f16
let q_tank16 = f16 / 2 * s16 / g16
print q_tank16
set centre = "$&f16"
set conductance = "$&g16"
set quality = "$&q_tank16"

alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
ac lin 801 800meg 1200meg
let y31 = 1/(v(lp)-v(ln))
let b31im = imag(y31)
let b31slope = deriv(imag(y31))
let b31re = real(y31)
meas ac f31 when b31im=0 cross=1
meas ac g31 find b31re at=$&f31
meas ac s31 find b31slope at=$&f31
let q_tank31 = f31 / 2 * s31 / g31
print q_tank31

* noise current of the tail-on circuit into the swamped tank
alter irf dc=100u
alter rswamp = 50
ac lin 1 $centre $centre
let zload = mag(v(lp)-v(ln))
set impedance = "$&zload"
noise v(lp,ln) iacd lin 1 $centre $centre
let noise_spectrum = onoise_spectrum
set noise_density = "$&noise_spectrum"

* swing at code 16, tail on
alter rswamp = 1e12
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=$supply
tran 10p 150n 0 8p
let vd = v(lp)-v(ln)
meas tran amplitude max vd from=120n to=150n
set peak = "$&amplitude"

let thermal = 1.380649e-23 * 300.15
let current_density = $noise_density^2 / $impedance^2
let noise_factor = current_density / (4 * thermal * $conductance)
let signal_power = $peak^2 / 2 * $conductance
let offset_term = 1 + ($centre / (2 * $quality * 1e6))^2
let pn_1mhz_dbc = 10 * log10(2 * noise_factor * thermal / signal_power * offset_term)
print noise_factor
print pn_1mhz_dbc
.endc
.end

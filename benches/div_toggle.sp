* tspc_div2 highest toggle frequency, two dividers in a chain
* ----------------------------------------------------------------------------
* div_toggle.sp  toggle limit of two chained dividers
* ----------------------------------------------------------------------------

.include ../cells/tspc_div2.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* Edges of 62.5 ps rail to rail, 50 ps from 10 to 90%, as CK1 at ss_cold.
.param fck=1e9  tedge=62.5p
.param tck={1/fck}

vdd    vdd  0    dc {vdd}
vck    ck   0    pulse(0 {vdd} {tck/4} {tedge} {tedge} {tck/2-tedge} {tck})

* ----------------------------------------------------------------------------
* Dividers, enabled, and the load on the last output
* ----------------------------------------------------------------------------
xdiv1  ck   q1  vdd  vdd  0  tspc_div2
xdiv2  q1   q2  vdd  vdd  0  tspc_div2
* the kit cell lists Y before A
xload  q2n  q2  vdd  0       sg13g2_inv_1

.save v(ck) v(q1) v(q2) v(vdd)

* ----------------------------------------------------------------------------
* Frequency list
* ----------------------------------------------------------------------------
* Each point runs 40 clock periods and is judged on the last 24: Q1 must
* rise 9 times there and Q2 5 times before their spans are measured, so no
* measure can fail. A point divides when 8 periods of Q1 and 4 of Q2 each
* span 16 clock periods within 1%, and both outputs reach within 10% of
* each rail. The scan stops at the first point that does not divide.
.control
let freqs = 1e9 + 0.1e9 * vector(15)
let points = length(freqs)
let point = 0
let passed = 0
let scanning = 1

while point < points
  if scanning = 0
    break
  end
  let fck = freqs[$&point]
  alterparam fck = $&fck
  reset
  let tck = 1 / fck
  let tstop = 40 * tck
  let tstep = tck / 100
  let tsettle = 16 * tck
  tran $&tstep $&tstop 0 $&tstep

  * run reached its end
  let last = length(time) - 1
  let before = last - 1
  let tend = time[$&last]
  if tend < 0.999 * tstop
    echo "error: the run at $&fck Hz stopped at $&tend s"
    quit 1
  end

  * rising crossings after settling
  let supply = v(vdd)
  let vmid = supply[0] / 2
  let high1 = v(q1) gt vmid
  let high2 = v(q2) gt vmid
  let late = time[1,$&last] gt tsettle
  let up1 = high1[1,$&last] - high1[0,$&before]
  let up2 = high2[1,$&last] - high2[0,$&before]
  let rises1 = mean((up1 gt 0.5) * late) * length(late)
  let rises2 = mean((up2 gt 0.5) * late) * length(late)

  * spans and swing
  let divides = 0
  if rises1 >= 9
    if rises2 >= 5
      set index = "$&point"
      meas tran q1_first$index when v(q1)=$&vmid rise=1 td=$&tsettle
      meas tran q1_last$index  when v(q1)=$&vmid rise=9 td=$&tsettle
      meas tran q2_first$index when v(q2)=$&vmid rise=1 td=$&tsettle
      meas tran q2_last$index  when v(q2)=$&vmid rise=5 td=$&tsettle
      meas tran q1_max$index   max v(q1) from=$&tsettle to=$&tstop
      meas tran q1_min$index   min v(q1) from=$&tsettle to=$&tstop
      meas tran q2_max$index   max v(q2) from=$&tsettle to=$&tstop
      meas tran q2_min$index   min v(q2) from=$&tsettle to=$&tstop
      let ratio1 = (q1_last$index - q1_first$index) / (16 * tck)
      let ratio2 = (q2_last$index - q2_first$index) / (16 * tck)
      let exact = (abs(ratio1 - 1) lt 0.01) * (abs(ratio2 - 1) lt 0.01)
      let lows = (q1_min$index lt 0.2 * vmid) * (q2_min$index lt 0.2 * vmid)
      let highs = (q1_max$index gt 1.8 * vmid) * (q2_max$index gt 1.8 * vmid)
      let divides = exact * lows * highs
    end
  end

  let fck_mhz = fck / 1e6
  echo "point $&fck_mhz MHz: Q1 rises $&rises1, Q2 rises $&rises2, divides $&divides"
  if divides = 1
    let passed = passed + 1
  else
    let scanning = 0
  end
  let point = point + 1
end

if passed = 0
  echo "error: no clock of the list divides"
  quit 1
end
let best = passed - 1
let max_toggle_mhz = freqs[$&best] / 1e6
print max_toggle_mhz
.endc
.end

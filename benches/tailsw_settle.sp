* lcvco_tailsw settling of the segment gate lines
* ----------------------------------------------------------------------------
* tailsw_settle.sp  code step 0 to 7 and back, with the tail as the load
* ----------------------------------------------------------------------------
* IREF carries 100 uA into the reference diode and holds the fixed tail's
* gates; each gate line holds its segment's gates. The code steps from 0 to
* 7 at 20 ns and back at 220 ns, through 1 kohm as in the benches. The line
* settles when it stays within 5 mV of its final level; the IREF dip is the
* charge that the segments take from the mirror's gate line.

.include ../cells/lcvco_tailsw.spice

vdd    vdd  0    dc {vdd}
iref   vdd  iref dc 100u

* mirror: reference, fixed tail and the three segments, drains on VDD
xmref  iref  iref  0  0  sg13_lv_nmos  w=8u   l=1u  ng=2
xmtail vdd   iref  0  0  sg13_lv_nmos  w=88u  l=1u  ng=22
xmseg0 vdd   g0    0  0  sg13_lv_nmos  w=8u   l=1u  ng=2
xmseg1 vdd   g1    0  0  sg13_lv_nmos  w=16u  l=1u  ng=4
xmseg2 vdd   g2    0  0  sg13_lv_nmos  w=32u  l=1u  ng=8

* code, 100 ps edges through 1 kohm
vcode  cs   0    pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0)
ra0    cs   a0   1k
ra1    cs   a1   1k
ra2    cs   a2   1k

xsw    a0 a1 a2 iref g0 g1 g2 vdd 0 lcvco_tailsw

.save v(iref) v(g0) v(g1) v(g2)

.control
tran 20p 420n 0 20p
meas tran vref_on  avg v(iref) from=190n to=215n
meas tran vref_off avg v(iref) from=390n to=415n
meas tran iref_low min v(iref) from=20n to=120n
let iref_dip_mv = (vref_on - iref_low) * 1000

* last time each line is more than 5 mV from its final level
let worst = 0
foreach line g0 g1 g2
  let on_error = abs(v($line) - vref_on)
  let off_error = abs(v($line))
  meas tran on_{$line} when on_error=5m fall=last from=20n to=215n
  meas tran off_{$line} when off_error=5m fall=last from=220n to=415n
  let on_ns = (on_{$line} - 20.1e-9) * 1e9
  let off_ns = (off_{$line} - 220.1e-9) * 1e9
  if on_ns > worst
    let worst = on_ns
  end
  if off_ns > worst
    let worst = off_ns
  end
end
let settle_ns = worst
print settle_ns
print iref_dip_mv
.endc
.end

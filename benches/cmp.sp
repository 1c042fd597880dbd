lcvco comparator alone: decisions, clock to OUT and kickback at 24 MHz

* ----------------------------------------------------------------------------
* cmp.sp  decisions, delay and kickback of the clocked comparator
* ----------------------------------------------------------------------------

.include ../cells/lcvco_cmp.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Clock, 24 MHz with 0.5 ns edges through 100 ohm
* ----------------------------------------------------------------------------
.param fck=24e6  tedge=0.5n  rck=100
.param tck={1/fck}  tfirst={tck/2}

vdd     vdd   0     dc {vdd}
vck     cks   0     pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tck/2-tedge} {tck})
rck     cks   clk   {rck}

* ----------------------------------------------------------------------------
* Inputs, as the detector's nodes
* ----------------------------------------------------------------------------
* Each rising edge k (k = 0 to 8) decides the pair of levels that was set
* 10 ns after edge k - 1, which leaves six time constants of the source to
* settle. Edge 0 decides -20 mV so that OUT starts low, edges 1 to 4 take
* +5, -5, +20 and -20 mV at the low end of the common mode (VDD - 0.8 V),
* and edges 5 to 8 the same at the high end (VDD - 0.45 V).
.param rsrc=10k  csrc=0.5p  tramp=2n
.param cmlow={vdd-0.8}  cmhigh={vdd-0.45}

.param t1={tfirst+10n}      t2={t1+tck}  t3={t2+tck}  t4={t3+tck}
.param t5={t4+tck}          t6={t5+tck}  t7={t6+tck}  t8={t7+tck}

vsp     srcp  0     pwl(0 {cmlow-0.010}
+                       {t1} {cmlow-0.010}       {t1+tramp} {cmlow+0.0025}
+                       {t2} {cmlow+0.0025}      {t2+tramp} {cmlow-0.0025}
+                       {t3} {cmlow-0.0025}      {t3+tramp} {cmlow+0.010}
+                       {t4} {cmlow+0.010}       {t4+tramp} {cmlow-0.010}
+                       {t5} {cmlow-0.010}       {t5+tramp} {cmhigh+0.0025}
+                       {t6} {cmhigh+0.0025}     {t6+tramp} {cmhigh-0.0025}
+                       {t7} {cmhigh-0.0025}     {t7+tramp} {cmhigh+0.010}
+                       {t8} {cmhigh+0.010}      {t8+tramp} {cmhigh-0.010})
vsn     srcn  0     pwl(0 {cmlow+0.010}
+                       {t1} {cmlow+0.010}       {t1+tramp} {cmlow-0.0025}
+                       {t2} {cmlow-0.0025}      {t2+tramp} {cmlow+0.0025}
+                       {t3} {cmlow+0.0025}      {t3+tramp} {cmlow-0.010}
+                       {t4} {cmlow-0.010}       {t4+tramp} {cmlow+0.010}
+                       {t5} {cmlow+0.010}       {t5+tramp} {cmhigh-0.0025}
+                       {t6} {cmhigh-0.0025}     {t6+tramp} {cmhigh+0.0025}
+                       {t7} {cmhigh+0.0025}     {t7+tramp} {cmhigh-0.010}
+                       {t8} {cmhigh-0.010}      {t8+tramp} {cmhigh+0.010})

rsp     srcp  inp   {rsrc}
csp     inp   0     {csrc}
rsn     srcn  inn   {rsrc}
csn     inn   0     {csrc}

* unloaded copies of the two nodes, the reference for the kickback
rspr    srcp  inpr  {rsrc}
cspr    inpr  0     {csrc}
rsnr    srcn  innr  {rsrc}
csnr    innr  0     {csrc}

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
xcmp    inp  inn  clk  out  vdd  0  lcvco_cmp
* the kit cell lists Y before A
xload   outn  out  vdd  0   sg13g2_inv_1

.save v(vdd) v(clk) v(out) v(inp) v(inn) v(inpr) v(innr) i(vdd)

* ----------------------------------------------------------------------------
* Run and judge
* ----------------------------------------------------------------------------
* Edge k is judged by OUT 0.9 of a period after it. OUT toggles at every
* edge from 1 to 8, so its delay is taken from each clock crossing to the
* next OUT crossing, and any crossing beyond those eight is a glitch that
* counts as a wrong decision.
.control
let tck = 1 / 24e6
let tfirst = tck / 2
let tstop = tfirst + 8.95 * tck
tran 20p $&tstop 0 50p

let last = length(time) - 1
let tend = time[$&last]
if tend < 0.999 * tstop
  echo "error: the run stopped at $&tend s"
  quit 1
end

let supply = v(vdd)
let vmid = supply[0] / 2
let expect = vector(9)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 1
let expect[8] = 0

let wrong = 0
let delay_max = 0
let edge = 0
while edge < 9
  set index = "$&edge"
  let tedge = tfirst + edge * tck
  let tread = tedge + 0.9 * tck
  meas tran out_at$index find v(out) at=$&tread
  let decided = out_at$index gt vmid
  if decided ne expect[$&edge]
    let wrong = wrong + 1
  end
  if edge > 0
    let tfrom = tedge - 2e-9
    meas tran ck_cross$index when v(clk)=$&vmid rise=1 td=$&tfrom
    meas tran out_cross$index when v(out)=$&vmid cross=1 td=$&tfrom
    let delay = out_cross$index - ck_cross$index
    if delay > delay_max
      let delay_max = delay
    end
  end
  let edge = edge + 1
end

* Kickback is the loaded node against its unloaded copy, within 1 ns before
* to 9 ns after each clock edge. The falling edge after edge 4 is left out,
* because the common-mode step of the sources is still settling there and
* the comparator's gate capacitance alone parts the two copies by mV.
let window = 0 * time
let edge = 1
while edge < 9
  let trise = tfirst + edge * tck
  let tfall = trise + tck / 2
  let window = window + (time gt trise - 1e-9) * (time lt trise + 9e-9)
  if edge ne 4
    let window = window + (time gt tfall - 1e-9) * (time lt tfall + 9e-9)
  end
  let edge = edge + 1
end
let high = v(out) gt vmid
let before = last - 1
let toggles = abs(high[1,$&last] - high[0,$&before])
let settled = time[1,$&last] gt tfirst + tck / 2
let counted = toggles * settled
let crossings = mean(counted) * length(counted)
let wrong = wrong + abs(crossings - 8)

let kick_p = window * abs(v(inp) - v(inpr))
let kick_n = window * abs(v(inn) - v(innr))
let kick_d = window * abs(v(inp) - v(inpr) - v(inn) + v(innr))
let wrong_decisions = wrong
let clk_to_out_ns = 1e9 * delay_max
let kickback_mv = 1000 * vecmax(kick_p)
if vecmax(kick_n) > vecmax(kick_p)
  let kickback_mv = 1000 * vecmax(kick_n)
end
let kickback_diff_mv = 1000 * vecmax(kick_d)
print wrong_decisions clk_to_out_ns kickback_mv kickback_diff_mv
.endc

.end

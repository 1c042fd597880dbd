lcvco comparator alone: input-referred offset at both ends of the common mode

* ----------------------------------------------------------------------------
* cmp_offset.sp  threshold search of the clocked comparator
* ----------------------------------------------------------------------------

.include ../cells/lcvco_cmp.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Clock, two rising edges at 24 MHz
* ----------------------------------------------------------------------------
.param fck=24e6  tedge=0.5n  rck=100
.param tck={1/fck}  tfirst=5n

vdd     vdd   0     dc {vdd}
vck     cks   0     pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tck/2-tedge} {tck})
rck     cks   clk   {rck}

* ----------------------------------------------------------------------------
* Inputs, held for the whole run through the detector's impedance
* ----------------------------------------------------------------------------
.param rsrc=10k  csrc=0.5p
.param below=0.8  diff=0
.param cm={vdd-below}

* The first edge decides the previous level pre, and the level under test
* follows 7 ns later, so that both signs of the previous decision are tried.
.param pre=0.03  tstep=12n  tramp=2n
vsp     srcp  0     pwl(0 {cm+pre/2}  {tstep} {cm+pre/2}  {tstep+tramp} {cm+diff/2})
vsn     srcn  0     pwl(0 {cm-pre/2}  {tstep} {cm-pre/2}  {tstep+tramp} {cm-diff/2})
rsp     srcp  inp   {rsrc}
csp     inp   0     {csrc}
rsn     srcn  inn   {rsrc}
csn     inn   0     {csrc}

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
xcmp    inp  inn  clk  out  vdd  0  lcvco_cmp
* the kit cell lists Y before A
xload   outn  out  vdd  0   sg13g2_inv_1

.save v(vdd) v(out)

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The second edge decides. Nine halvings of +-32 mV find the difference at
* which OUT turns high within 0.13 mV, after a high and after a low decision
* at each end of the common mode. The offset is the mean of the two and the
* memory their largest difference.
.control
let tck = 1 / 24e6
let tread = 5e-9 + 1.9 * tck
let ends = vector(2)
let ends[0] = 0.8
let ends[1] = 0.45
let offsets = vector(2)
let memory = 0
let end = 0
while end < 2
  let below = ends[$&end]
  let thresholds = vector(2)
  let side = 0
  while side < 2
    let previous = 0.03 - 0.06 * side
    let low = -0.032
    let high = 0.032
    let step = 0
    while step < 9
      let middle = (low + high) / 2
      alterparam diff = $&middle
      alterparam below = $&below
      alterparam pre = $&previous
      reset
      tran 50p $&tread 0 100p
      let last = length(time) - 1
      let tend = time[$&last]
      if tend < 0.999 * tread
        echo "error: the run stopped at $&tend s"
        quit 1
      end
      let outputs = v(out)
      let supply = v(vdd)
      if outputs[$&last] > supply[0] / 2
        let high = middle
      else
        let low = middle
      end
      destroy all
      let step = step + 1
    end
    let thresholds[$&side] = 1000 * (low + high) / 2
    let side = side + 1
  end
  let offsets[$&end] = (thresholds[0] + thresholds[1]) / 2
  let apart = abs(thresholds[0] - thresholds[1])
  if apart > memory
    let memory = apart
  end
  let end = end + 1
end
let offset_low_mv = offsets[0]
let offset_high_mv = offsets[1]
let memory_mv = memory
print offset_low_mv offset_high_mv memory_mv
.endc

.end

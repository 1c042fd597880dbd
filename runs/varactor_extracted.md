# Varactor alone: extracted against schematic

The varactor section of layout/lcvco_core.tcl (cell lcvco_var, both halves,
672 one-finger devices of 2.5 um a side, 320 at L = 0.13 um and 352 at
L = 0.16 um) was extracted and simulated alone on 2026-12-23. The drawing is
that of the commit that adds this record. A scratch analog configuration
under build/scratch held the cell, its layout, a schematic of the same
devices in one-finger form (w=2.5u ng=1 m=320 and m=352, rfmode=1,
pre_layout=0) and the two decks below. Every run used the options of the
sign-off configuration (method=gear reltol=1e-4 chgtol=1e-13).

## 1. Netlists

Four netlists of one varactor were compared.

| Netlist | Made by | MOS instances | Capacitors |
|---|---|---|---|
| schematic | cells/lcvco_var.spice (ng=4, w=10u, m=80 and 88 a side) | 4 | 0 |
| one-finger schematic | the scratch schematic above | 4 (m = 320 and 352) | 0 |
| extracted | `signoff extract build/scratch/var.toml lcvco_var` | 1344 | 5 |
| merged | `tclsh scripts/merge_fingers.tcl` on the extracted netlist | 4 (m = 320 and 352) | 5 |

Magic puts the whole shared source and drain diffusion of a row on one
finger (as = 1.2 nm2 on one device, 0 on the others). Source and drain are
both VTUNE, so the merge averages the junction sizes over the group, which
keeps their sum. The wiring capacitance of each side is 105.5 fF to VTUNE
and 96.0 fF to VSS, with 61.5 fF from VTUNE to VSS.

## 2. C-V and Q at 960 MHz

The AC deck drives LP with 1 V of AC on 1.2 V DC, holds LN at 1.2 V and
sets VTUNE, at tt and 27 C. C is the imaginary part of the LP admittance
over omega, and Q its imaginary over its real part, for one side.

```
vlp  lp  0  dc 1.2 ac 1
vln  ln  0  dc 1.2
vvt  vt  0  dc 0.2          (0.6 and 1.0 by alter)
xdut lp ln vt 0 lcvco_var
ac lin 1 960meg 960meg
```

The table below gives the figures of `signoff sim CONFIG cv --corner tt` for
each netlist (CONFIG var_cells.toml for the schematic, var.toml with
--schematic for the one-finger schematic, var.toml for the extracted and
var_merged.toml for the merged netlist).

| Netlist | C at 0.2 V (fF) | C at 0.6 V (fF) | C at 1.0 V (fF) | Swing 0.2 to 1.0 V (fF) | Q at 0.2 V | Q at 0.6 V | Q at 1.0 V |
|---|---|---|---|---|---|---|---|
| schematic | 3198.6 | 2800.6 | 1833.1 | 1365.5 | 166 | 170 | 261 |
| one-finger schematic | 3101.4 | 2585.7 | 1329.7 | 1771.7 | 386 | 300 | 777 |
| extracted | 3302.9 | 2787.2 | 1531.1 | 1771.8 | 411 | 323 | 895 |
| merged | 3302.9 | 2787.2 | 1531.1 | 1771.8 | 411 | 323 | 895 |

The extracted varactor swings 1.30 times as far as the schematic's between
0.2 and 1.0 V, because the tool simulates it finger by finger with
pre_layout=0. Its fixed part gains the 201.5 fF of wiring, so the curve
sits that far above the one-finger schematic at every point. Q is over
twice the schematic's, because one finger carries less gate resistance in
the kit's RF card. The merged and extracted netlists agree to the printed
digit (five figures) in both C and Q.

The extracted AC run took 5 min 49 s of wall time for the three points, the
merged one 2.1 s.

## 3. Depleted transient

The transient deck puts the varactor alone in an ideal tank (two 5 nH
inductors from LP and LN to VDD) at ss, 1.08 V and -40 C (res, cap and hbt
wcs) with VTUNE at 1.0 V, starts it from 0.3 V on each node with uic, and
runs 10 ns at an 8 ps maximum step.

```
vdd  vdd 0  dc {vdd}
vvt  vt  0  dc 1.0
l1   lp  vdd  5n  ic=0
l2   ln  vdd  5n  ic=0
xdut lp ln vt 0 lcvco_var
.ic v(lp)={vdd+0.3} v(ln)={vdd-0.3}
tran 1p 10n 0 8p uic
meas tran peak_v max vdiff from=9n to=10n      (vdiff = v(lp) - v(ln))
```

The table below gives `signoff sim CONFIG depleted --corner ss_cold`, with
the wall time of the whole command.

| Netlist | MOS instances | Wall time | Peak V(LP,LN) in the last ns (V) |
|---|---|---|---|
| extracted | 1344 | 6 min 48 s | 0.07265917 |
| merged | 4 | 2.4 s | 0.07264900 |

The merged netlist ran 170 times faster. The swing decays from 0.6 V to
about 73 mV over the 10 ns, and the peak of that decaying envelope moves
with the time step: the merged netlist at a 4 ps maximum step gave
0.07300504 V, 0.49% above its 8 ps figure. The two netlists differ by
0.014%, well within that step error, so they agree to four digits here
rather than to seven.

=====================
lcvco design notes
=====================

Each note gives a design failure met while building lcvco, its cause and the
fix that was taken. The runs that showed them are named where they are kept.

1. Varactor
===========

The varactor is one section a side of sg13_lv_nmos at L = 0.13 um, made of
1160 fingers of 1 um (m on the kit device). The gate is on the tank node,
source and drain are on VTUNE and the bulk is on VSS, so each side sees VDD
minus VTUNE. Every finger is written as the extraction simulates it, with
ng=1, rfmode=1 and pre_layout=0 (note 1.4). The cross-coupled pair, whose
gates are also on the tank, is written the same way as ten 2 um fingers a
side.

The swing-averaged curve at 27 C and 1.2 V is given below for each process
(make varactor, 2026-12-23, schematic, runs/varactor_cv.md). The window of
the plan is 0.19 to 0.30 pF differential for each half, with a slope of at
most 1.2 pF/V at 0.6 V.

.. list-table:: Swing-averaged varactor, differential
   :header-rows: 1

   * - Process
     - C at 0.6 V (pF)
     - 0.37 to 0.6 V (pF)
     - 0.6 to 0.82 V (pF)
     - Slope at 0.6 V (pF/V)
     - Lowest Q, 0.5 to 0.7 V
   * - tt
     - 0.883
     - 0.222
     - 0.241
     - 1.206
     - 315
   * - ss
     - 0.803
     - 0.244
     - 0.217
     - 1.178
     - 302
   * - ff
     - 0.976
     - 0.191
     - 0.264
     - 1.202
     - 315

Every half lies in the window. The slope is 0.2 to 0.5% above its limit at
tt and ff, for the reason given in note 1.5.

The rows that the varactor and the fixed MIM bear on were run on the
schematic with estimated wire loads on 2026-12-23, each with
signoff sim signoff/lcvco.toml BENCH --corner CORNER (span, steps and start
alone, tune with --at vdd=V --at temp=T at each of the four supply and
temperature extremes). The table below gives the worst figure of each row
at each corner.

.. list-table:: Rows with the rewritten varactor, schematic
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - tune_low (%)
     - <= -3.0
     - -4.318
     - -4.917
     - -3.507
   * - tune_high (%)
     - >= 3.0
     - 4.779
     - 4.105
     - 5.626
   * - span_high (MHz)
     - >= 1010
     - 1046.5
     - 1058.1
     - 1030.9
   * - span_low (MHz)
     - <= 910
     - 893.6
     - 893.3
     - 895.1
   * - step_max (%)
     - <= 0.8
     - 0.575
     - 0.713
     - 0.498
   * - step_max_mismatch (%)
     - <= 0.8
     - 0.580
     - 0.716
     - 0.502
   * - step_monotonic_mismatch (%)
     - >= 0.0
     - 0.423
     - 0.498
     - 0.378
   * - cm_ratio
     - >= 1.5
     - 1.927
     - 1.974
     - 1.878

The worst tune_low is at ff, 1.08 V and 105 C, and the worst tune_high at
ss, 1.32 V and 105 C. The trim chose code 16 at tt (958.76 MHz), 13 at ss
(957.46 MHz) and 19 at ff (961.53 MHz). The start bench at tt gave a swing
of 0.677 V, a settling time of 64.6 ns and a stress of 1.296 V.

The fixed MIM of 2 x 0.599 pF puts code 16 at tt 0.13% below 960 MHz, where
the nearer of codes 15 and 16 stays 16 for 0.12% more. It leaves 2.06% to
span_high at ff_hot and 1.84% to span_low at ss_cold. An even split would
need the tank 0.11% slower, which puts tt on the boundary between codes 15
and 16, so span_high keeps the larger share. That share is the one that
extraction takes first, because wiring that replaces fixed MIM loses the
MIM's -10% at ff_hot and +10% at ss_cold.

1.1 C-V centre too high
-----------------------

At L = 0.45 um the small-signal C-V curve of sg13_lv_nmos with its source and
drain on Vtune has its centre at Vtune 0.78 V (tt, 27 C, 1.2 V), so the low
half from 0.37 to 0.6 V held less than half of the high half. The centre
follows the channel length (0.64 V at 0.13 um, 0.80 V at 0.8 um). The
varactor was rebuilt from sections of 0.13 um and 0.16 um. The swing-averaged
halves were then 0.22 and 0.28 pF differential at tt (make varactor). The window of the plan was still missed
at ff, where the low half held 0.187 pF against 0.19 pF, and the slope near
0.6 V was 1.3 pF/V against 1.2 pF/V at every process. These figures belong
to the 4-finger schematic form (runs/varactor_cv.md at commit f2b9be9), which
note 1.4 replaced, and the 0.16 um section was dropped with it.

1.2 Multi-finger RF card loses Q
--------------------------------

One 212-finger rfmode=1 device of 530 um showed Q = 5.3 at 960 MHz, against
Q = 265 for a single 2.5 um finger, because the kit's RF card does not divide
its gate resistance by ng. Its capacitance per finger also differs with ng
(4.8 fF at one finger, 3.7 fF at four). The varactor was built from 4-finger
units of 10 um repeated with m, which gave a Q of about 170. The one-finger
devices of note 1.4 carry the card's gate resistance a finger each, and the
lowest Q from Vtune 0.5 to 0.7 V is now 302 to 315.

1.3 Slow transients in depletion
--------------------------------

At 1.08 V, -40 C and Vtune 1.0 V the varactor is depleted, and the step
control on its NQS channel charges cut the time step to 1 to 2 ps. A 180 ns
frequency run took 15 minutes at tt, and at ss_cold the tune bench ran past
signoff's 30-minute limit. One instance per section (four in all) and a
150 ns run started by a 1 mA kick brought the trim transients at 27 C to
under a minute. chgtol = 1e-13 C made a 20 ns slice of the depleted case nine
times faster, and moved the frequency of three reference runs by 0.003% at
most (runs/chgtol_check.md), so every run now uses it.

The one-finger form keeps one instance a side, and the pair adds two NQS
instances. The tune bench at ss_cold, 1.08 V and -40 C, which holds the
depleted case, took 501 s in all, trim included (signoff sim
signoff/lcvco.toml tune --corner ss_cold --at vdd=1.08 --at temp=-40,
2026-12-23, schematic). The slowest of the twelve tune runs, at ss, 1.32 V
and -40 C, took 508 s.

1.4 Schematic varactor unlike the extracted one
-----------------------------------------------

The sign-off tool simulates every extracted MOS whose gate is on LP or LN
finger by finger, with rfmode=1 and pre_layout=0. In the kit's card the
charge length offset dlq of an RF nmos is -13.7 nm - (1 - pre_layout) 20 nm
+ rfmode (-15.4 nm + (ng < 3 ? 40 nm : 0)), so the 4-finger schematic unit
at -29.1 nm would have become four one-finger devices at -9.1 nm. At
L = 0.13 um that is 1.47 times the charge length. The table below gives one
10 um unit in three forms at tt (make varactor, 2026-12-23,
runs/varactor_cv.md).

.. list-table:: One 10 um unit at L = 0.13 um, tt, 27 C, gate at 1.2 V
   :header-rows: 1

   * - Form
     - C at 0.2 V (fF)
     - C at 1.0 V (fF)
     - 0.2 to 1.0 V (fF)
   * - ng=4, pre_layout=1 (former schematic)
     - 16.74
     - 10.69
     - 6.05
   * - four devices of ng=1, pre_layout=0 (as extracted)
     - 16.14
     - 7.68
     - 8.46
   * - ng=4, pre_layout=0 (merged by fingers)
     - 10.45
     - 7.17
     - 3.28

The variable part of the extracted varactor was 1.40 times that of the
schematic, which alone would have broken both span rows. A netlist merged
for speed must therefore keep one-finger parameters and merge by m. The
varactor and the pair are now written in cells/ in the extracted form, the
varactor was refit (note 1.5), and the fixed MIM was raised from 2 x 0.376
to 2 x 0.599 pF to hold code 16 at tt. The rewritten varactor holds 0.88 pF
at tt instead of 1.32 pF, so more of the tank is MIM, whose +10% at ss_cold
and -10% at ff_hot run against the varactor's drift. The span rows now hold
with about 2% to spare on both sides, against 0.41% and 0.89% before.

1.5 Window and slope not both reachable
---------------------------------------

With one-finger devices the slope at 0.6 V and the low half at ff scale
together. Over finger widths of 0.15 to 5 um and lengths of 0.13 to 0.3 um
the largest slope over the three processes was at least 6.32 times the low
half at ff (per volt), at widths of 0.75 to 1 um and L = 0.13 um. The window
allows 1.2 / 0.19 = 6.32. Longer channels raise the centre and lose the low
half faster, and wider fingers lose the 0.47 um that the RF card adds to
every finger's charge width. These figures come from AC sweeps of single
devices at 27 C and 1.2 V (bare ngspice, 2026-12-23), which are not kept in
runs/. The varactor was sized to hold the low half at ff at 0.19 pF, which
leaves the slope 0.5% over at tt. The tune and span rows that the window
stands for are met with margin (table above).

2. Bank
=======

2.1 Bias bars shunted by their own capacitance
----------------------------------------------

The plan put 400 kohm of rhigh on each switch node. At 960 MHz the bar's own
capacitance to the substrate (about 0.1 fF/um) makes it a distributed RC
line, so the parallel resistance seen from a node levels off at 110 to
120 kohm for any bar above 150 kohm. The bars were cut to 200 kohm in three
segments, which halves the settling time and loses nothing. The loss budget
of the plan is still missed: the bank's parallel resistance at code 0 is
8.25 kohm at ff_hot against the 21.7 kohm that 3% of the tank conductance
allows (runs/bank_ac.md). The tank carries it, and the swing and phase noise
rows are met with it at typical. A bias element with less capacitance per
ohm is the open remedy.

2.2 VB pulled by the off units on the ramp
------------------------------------------

A plain 10 uA divider for VB sat at 0.46 VDD and overshot by 130 mV on the
supply ramp, because at code 0 the off units return about 1.5 pC through
their bias bars. VB now comes from a pmos replica follower with an nmos shunt
and a 0.6 pF / 0.4 pF MIM pair that keeps VB at 0.6 VDD during the ramp.

2.3 Largest step at ss_cold
---------------------------

With 69 fF unit MIMs the largest step was 0.63% at tt but 0.83% at ss_cold,
against 0.8%. At 1.08 V and -40 C the varactor's operating point at Vtune
0.6 V lies in depletion, so the small-signal tank at code 0 holds 12% less
than at tt while the wcs MIMs make the LSB 10% larger. The unit MIMs were cut
to 64 fF and the fixed MIM raised to keep code 16 near 960 MHz. The step at
ss_cold is now 0.757%, and code 0 at ff_hot stays at 1019 MHz against the
1010 MHz of span_high.

2.4 Fixed MIM placeholder
-------------------------

With the placeholder of 1.2 pF the first span run gave 962 MHz at code 0 and
less than 833 MHz at code 31. The fixed MIM was cut to 2 x 0.366 pF from the
AC resonance of the whole tank (the steps bench), which put code 0 at
1054.6 MHz and code 31 at 886.3 MHz at tt.

2.5 VB loop rang after a step
-----------------------------

The vbstep bench (20 mV supply step, tail off, VB probed inside the bank)
gave 129.5% ringing at code 31 at tt on the first loop, whose VB (1 pF) and
VX (200k) poles lay within a factor of two. A MIM from VX to VSS of 1 to
4 pF did not cure it, because at code 0 the off units load VB with about
4 pF behind their bars and bring its pole down to meet the VX pole (29% at
tt with 4 pF). A capacitor from VX to VB made it worse (166 to 283%),
since xmf already carries VB to VX in phase. VB is now the dominant pole,
with 4 pF of MIM in the 0.6 to 0.4 ratio that holds it on the ramp, and
25k at VX keeps the second pole far above. The worst ringing is 7.1% at tt
(runs/vb_loop.md).

2.6 VB slow to recover after a code change
------------------------------------------

The loop only sinks, so when a bit turns off its units draw their nodes'
charge from VB and the feed alone restores it. With the 96k feed (5 uA) VB
needed 439 ns at tt to return within 1% after bit 4 turned off, and had not
returned 500 ns after it at ss_cold, against the 667 ns that a trim window
leaves. The feed is now 24k (20 uA), and recovery takes 156 ns at tt and
334 ns at ss_cold (runs/vb_loop.md). The replica was narrowed to a
sixteenth of xmf and the VREF divider lowered to hold VB near 0.6 VDD at
the higher shunt current. The generator now draws about 36 uA, above the
10 uA of the plan's budget, which is not a row.

2.7 Span at the supply extremes
-------------------------------

Held at the four supply and temperature extremes of every corner, the span
rows fail at six of the twelve points. Code 0 at VTUNE 0.6 V reads
1003.4 MHz at ss, 1.32 V and 105 C and 1006.0 MHz at -40 C, and code 31
reads 936.7 and 932.2 MHz at ff and 1.08 V and 919.6 and 914.9 MHz at tt
and 1.08 V (runs/span_attempts.md, variant drawn, the core of commit
4357167). The rows had run at tt, ss_cold and ff_hot only, which pair ss
with 1.08 V and ff with 1.32 V, where the varactor's drift at VTUNE 0.6 V
runs against the MIMs' spread. At ss and 1.32 V the two add at code 0, and
at ff and 1.08 V at code 31. The varactor sees VDD minus VTUNE, so between
1.08 and 1.32 V it moves either code by 4.3 to 4.9%, and the MIMs' 10%
moves code 31 by 3.9% between ss and ff at 1.08 V and -40 C. The two worst
points leave a ratio of 1.071 where both rows need 1.110, while the bank's
own ratio is bound by the largest step at ss_cold (0.645%), where the
small-signal varactor is depleted (note 2.3). The crossings record showed
code 31 at 930.7 MHz at ff, 1.08 V and 105 C on the schematic, but that
point was counted among the crossings of passives against transistors and
reached no row.

Three attempts were simulated with the sizes changed alike in cells/ and in
the merged extraction, every device on its drawn wiring, through the span
bench at the twelve extremes and the steps bench at the three corners
(make span-attempts).

1. Wider units. Unit MIMs of 7.01 um with the fixed MIMs at 18.02 um spend
   the step margin, 0.779% at ss_cold, and bring the worst points to
   1004.5 MHz (ss, 1.32 V, 105 C) and 914.9 MHz (ff, 1.08 V, -40 C). Drawn
   by the layout scripts, these units put the macro at 210.12 x 294.49 um
   (61,878 um2) against the 60,000 um2 of macro_area, and at 204.44 x
   295.99 um (60,512 um2) when each unit is drawn 6.655 x 7.385 um to keep
   the bank's width.
2. Smaller varactor. 986 fingers a side with units of 7.10 um and fixed
   MIMs of 19.08 um gave 1005.8 and 913.5 MHz at a step of 0.786%. The
   varactor's supply drift shrinks with it, and so does its process shift,
   which offsets the MIMs' spread. tune_low at ff, 1.08 V and 105 C fell to
   -3.125%, from -3.551% drawn (CI run of commit 2df7e96).
3. More swing. The sizes of the first attempt at tail code 7 (1.8 mA), whose
   larger swing flattens the swing-averaged varactor, gave 1006.4 and
   914.0 MHz with the steps unchanged, a swing of 0.757 V and a stress of
   1.429 V at ff_hot.

Each point's 1/f^2 was fitted as linear in the unit MIM area, the fixed MIM
area and the varactor's fingers over four of the runs, and the fit
predicts the second attempt within 0.2 MHz. It needs a largest step of
0.84 to 0.86% at ss_cold before both rows hold at every extreme, so no
sizing inside the 0.8% step reaches the span, and none of the attempts was
kept. span_high and span_low stay in signoff/pending as unmet with the
drawn core's figures and the best of the attempts (1006.4 and 913.5 MHz),
and the datasheet names the failing extremes. The trim at 27 C and 1.2 V
still brackets 960 MHz at every process, and the tune rows hold at all
twelve extremes. With the 50-cycle window (note 7.13), the CI run of commit
2d5a83f read 1003.5 and 1006.1 MHz at code 0 and the same four code-31
figures to 0.1 MHz, and held the tune rows at all twelve extremes.

3. Buffer and divider
=====================

3.1 Self-bias too slow
----------------------

With 250 kohm feedback and 97 fF coupling the buffer's input bias was 57 to
73 mV off at 30 ns, because the ramp couples the input near VDD while the
inverter output is low, so the time constant is the plain R C. The feedback
bar is 100 kohm.

With 100 kohm the bias is still 34 mV off at 30 ns at ss_cold with a 0.9 V
input (runs/buffer_divider.md). The settle rows of the whole circuit are met
with it.

3.2 Start-up assist rectified the swing
---------------------------------------

A long nmos from the inverter output to its input, tried for faster start-up,
rectified the large swing and shifted the bias. CK1 duty fell to 44.6% at tt
and the ss_cold run at 0.3 V stopped toggling. It was removed.

3.3 Divider stress
------------------

The first whole-circuit start run at ff_hot gave 1.502 V across xm5 of the
first divider, over the 1.5 V that every lv device must hold. The stack node
S2 undershot to -0.19 V and the dynamic node B overshot to 1.44 V, kicked by
the clock edges while they floated. Halving the clocked devices, swapping
xm5 and xm6, and a weaker clock driver did not help. Small MIMs to VSS on
S1, A, S2, B, D and CK (3.6 to 6.3 fF) bring the worst device to 1.43 V at
every 1.32 V corner (runs/buffer_divider.md), at 45 uA for both dividers.

3.4 Dividers without a DC state
-------------------------------

The steps bench at ss_cold and some mismatch samples hung in ngspice's
transient fallback for the operating point, because the TSPC dynamic nodes
have no DC path while the clock rests at mid-rail. A skewed third buffer
stage that parks CK1 at a rail was tried and dropped, because it moved the
duty by up to 5%. Every run now sets rshunt = 1e12 ohm, 1 pS from each node
to ground, the size of ngspice's own gmin, and the operating point takes
0.2 s instead of failing. Six of the 30 mismatch samples of the steps bench
still fell back to a transient operating point, and three of them hung, so
the AC and noise benches (steps, pnoise) now load the tank with the core,
buffer, inductor and wire loads alone (benches/tank.spice), and CK1 with a
14 fF estimate of the first divider's clock input.

4. Benches
==========

4.1 Edge overshoot read as level
--------------------------------

The first start run at tt gave out_swing_pct = 104.5%, because per-cycle
maxima and minima of CK4 include the overshoot that the load couples back at
each edge. Levels are now sampled halfway through each phase, and a test case
with overshoot holds the measure to the plateau.

4.2 ngspice control traps
-------------------------

The names gt, lt and their kin are operators in ngspice control lines, and
the characters > and < redirect output there. Vectors made after an analysis
vanish when the next analysis opens a new plot, so values that later lines
need are carried as control variables. A measure of "when x = its maximum"
failed on a sampled peak, so the common-mode resonance is taken where the
derivative of the impedance falls through zero. After a reset with a 50 ohm
load the operating point of the pnoise deck did not converge, so that deck
alters its sources and loads in place instead of resetting.

4.3 Standard-cell port order
----------------------------

The kit declares sg13g2_inv_1 with its output first (Y A VDD VSS). The first
harness connected it the other way round.

4.4 Integer division in the steps measure
-----------------------------------------

With whole-number frequencies, Tcl divided as integers and the steps test
gave 0 instead of 1.0101%. Every division in scripts/measure.tcl now converts
to floating point first.

4.5 Operating point of the pair away from the corners
-----------------------------------------------------

At a process, supply and temperature point that CI does not visit, the tune
bench's transient stopped with "Transient op failed, timestep too small",
because it began from an operating point of the cross-coupled pair. Every
frequency transient (vco::tran_frequency and the span bench) now starts on
the supply ramp with a 1 mA kick at its end and measures 100 cycles from
120 ns. On the span bench at ss_cold a window from 60 ns read 0.06% above
one from 280 ns, and a window from 150 ns agreed with it to the digit. The
grid of runs/grid.md (five process corners at both supply and temperature
extremes, on the four-finger varactor before note 1.4) completed at every
point.

4.6 Trim prediction off on the one-finger varactor
--------------------------------------------------

With the one-finger varactor the transient runs only 0.3% above the AC
resonance at the trimmed code at ss (1.7% at ff), so the fixed 1.02 factor
of the AC prediction started the ss search away from the bracketing pair,
and it needed five transients, near the limit of six. The factor is now 1.012.

4.7 Block bench with its own temperature
----------------------------------------

benches/buffer_divider.sp carried its own .temp 27 from the days when
corners were set by editing a copy, and signoff refused it at the first
crossing because the deck ran at 27 C instead of -40 C. The line is gone,
and the crossings run the deck through records/records.toml.

5. Layout
=========

The core is drawn by layout/lcvco_core.tcl from the kit's Magic device
generators, with the bank of layout/lcvco_bank.tcl placed under the
varactor (the lower part of doc/layout.png, made by doc/tools/layout_png.py). It measures
196.14 x 187.61 um, passes the kit's KLayout DRC with no error and matches
cells/lcvco_core.spice in LVS, 309 devices and 11 ports (`signoff run
signoff/lcvco_core.toml` in the CI run of commit db5089f, 2026-12-23). Every row of
signoff/lcvco.toml runs on its extraction. The comparison with the
extraction budgets is kept in runs/extraction.md, and the varactor alone in
runs/varactor_extracted.md.

5.1 Finger-by-finger netlist too slow
-------------------------------------

Magic's netlist holds every finger as its own device, 1344 for the
varactor alone. Three AC points of the varactor took 5 min 49 s on it, and
the depleted transient (ss, 1.08 V, -40 C, VTUNE 1.0 V, 10 ns) 6 min
48 s, against about 2 s for each on the same fingers merged by m. The core is
therefore signed off on Magic's netlist with the identical parallel fingers
of each section merged (scripts/merge_fingers.tcl, run by make layout),
which keeps the one-finger parameters. The two agree to five figures in C
and Q and within 0.014% in the transient's peak. The merge also drops the
smallest couplings (note 5.10).

5.2 Varactor bars shorted VTUNE to the ring
-------------------------------------------

The first core failed LVS with VTUNE and VSS shorted, because the Metal1
source and drain bar of every varactor row ran out to the edge of its half
and touched the guard ring. The bars now stop 0.3 um inside the VTUNE
trunk.

5.3 Gate bars too resistive
---------------------------

The gates of a varactor row were first joined by a 0.16 um Metal1 bar
alone, about 30 ohm along the 48 um row and 1.4 ohm for one side's eight
rows in parallel, which bounds the varactor's Q near 40 at VTUNE 0.6 V.
Capacitance-only extraction cannot show this, so it was found by hand. Each
row now has a 1.2 um Metal2 and Metal3 strap over its gate contacts with a
Via1 on every gate, and the inner trunks are 4 um wide with five via-array
stacks to TopMetal2, about 0.27 ohm in all. The straps add 29 fF to VSS on
each side.

5.4 Extracted tank near the span limit
--------------------------------------

On the first extracted core the span bench gave 1001.7 MHz at code 0 at tt
(`signoff sim signoff/lcvco.toml span --corner tt`, 4 min 20 s), so
span_high was missed. Two things add up, as the plan foresaw: the varactor
simulated finger by finger swings 1.30 times as far as the four-finger
schematic, and the wiring then added 0.238 pF differential across LP and LN
with 9.7 fF on each switch node. Once the bank's straps were merged
(0.210 pF across LP and LN, 7.4 fF a switch node) the same bench gave
1017.7 MHz at code 0 and 885.4 MHz at code 31 at tt (4 min 3 s), against
1050 MHz and 894.7 MHz in the last whole run on the schematic. At ff_hot
code 0 gave 978.9 MHz (2 min 53 s), 31 MHz short of span_high, and at
ss_cold code 31 gave 906.3 MHz (5 min 36 s), which still meets span_low.
The extracted tank therefore misses span_high at ff_hot. The varactor and
the fixed MIM must be refit on the one-finger form, and the estimated wire
loads of the core leave cells/lcvco.spice.

5.5 Bank straps and switch nodes over budget
--------------------------------------------

The drawn bank misses three budgets of the extraction. Each unit's top
plate takes its TopMetal2 strap through four TopVia2 cuts (0.275 ohm), so
the LP and LN paths to a unit come to 0.65 to 0.88 ohm against 0.5 ohm.
Each switch node carries 7.0 to 7.7 fF of wiring against 1 fF. LP carries
28 fF more than LN to VSS, so the core reads 35 to 37 fF of LP/LN imbalance
against 11 to 13 fF for the schematic. These stood open with the bank.

After the redraw to the refit cells each plate has nine cuts, but the 6 um
headers still left the farthest LP unit at 0.513 ohm and six LN units up
to 0.524 ohm by a resistor mesh of the drawn TopMetal shapes. The headers
were widened to 10 um and the bank's ports to 16 um, which brought every
unit to 0.447 ohm or less by the mesh (0.483 ohm by hand, runs/extraction.md)
at 8 um more height. The switch nodes (7.0 to 7.7 fF) and the non-MIM
capacitance across LP and LN (0.251 pF) are still over their budgets and
stand in signoff/pending.

5.6 Bank drawn in the wrong units
---------------------------------

The bank script works in Magic's default units and saves its cells in the
current directory, reloading any it finds there. Drawn after the core had
set units to microns, its outline came out 200 times too large, and a
second build picked up the first one's cells. The core script now draws the
bank first, in build/magic, which it empties beforehand.

5.7 Layout behind the refit cells
---------------------------------

The varactor and pair were rewritten as one-finger sections, the fixed MIM
grew to 2 x 0.599 pF and the VB loop gained four larger MIMs while the core
was being drawn. Against these cells LVS reports 45 nmos in the layout and
43 in the schematic, with LP, LN, VTUNE and VSS reaching devices that the
schematic does not give them (`signoff run signoff/lcvco_core.toml`,
2026-12-23). The bank's cap row fits a fixed MIM of about 16.5 um a side
and the old VB MIMs only, so it must be rearranged before the drawn core
can match. The cap row now holds the fixed MIMs at its ends and the four VB
MIMs in two pairs between them (each pair on one merged Metal5 plate, one
TopMetal1 bridge across its top plates), in the room that held the unused
VX MIMs. The varactor is drawn as ten rows of two 58-finger devices of
1 um a side, and the VB generator's bars and replica follow the cells, so
the core matches (309 devices) and passes DRC.

5.8 Generator devices against the kit's rules
---------------------------------------------

Magic wrote rhigh without its EXTBlock and nSD layers, so LVS saw no
resistors. The bank script now writes small marker cells and reads them
with `gds readonly true`, matched to Magic's pSD, which merges gaps under
0.37 um. The generators' Metal2 resistor end pads were under the minimum
area and are widened, the gate-contact pads of the four-finger devices sat
0.08 um apart and are merged into one bar, and guard rings with top
contacts broke the pmos implant spacing, so the pmos share a drawn N-well
with an ntap stripe. The array switches lay more than 20 um from any
substrate tie, so every unit has its own ptap. The first LP and LN bus
measured 1.19 ohm through single-row TopVia2 arrays, and three rows with
the via areas filled to their edges brought it to 0.45 to 0.47 ohm by hand
from the header to a unit plate.

5.9 Fixed MIM sized on the schematic
------------------------------------

With the core's extraction in the benches in place of the estimated 100 fF
a tank node, the 2 x 0.599 pF fixed MIM gave 973.1 MHz at code 0 at ff_hot
against 1010 MHz for span_high, and 987.98 MHz at tt (`signoff sim
signoff/lcvco.toml span --corner C`, commit 7ab81fe less the change below,
2026-12-23). The drawn tank holds more than the schematic at code 0 than at
code 31, because every switch node carries about 7 fF of wiring, so the
off units hold more. The bank ratio was still wide enough, 1.122 at ff_hot
against the 1.110 that both span rows need. Taking f as 1/sqrt(C) at each
corner, a cut of 0.24 pF differential put ff_hot code 0 and ss_cold code 31
about 1% inside their limits, so each fixed MIM went from 19.935 um to
17.82 um (0.479 pF). The span bench then gave 1039.5 and 901.1 MHz at tt,
1056.0 and 904.5 MHz at ss_cold and 1018.1 and 898.5 MHz at ff_hot (same
command). The fixed MIM grew back to 18.14 um (0.496 pF) when the varactor's
wiring was cut (9.10).

5.10 Extracted core twice as slow
---------------------------------

With the merged netlist in place of the schematic core, the span bench took
414 s at tt against 189 s on the schematic in the last whole run. The
device count was the same, so the time went to Magic's 3,237 coupling
capacitors. On a 60 ns transient of the whole circuit at tt the schematic
took 26.7 s and the merged netlist 42.0 s. With the 1,481 couplings under
0.1 fF that touch neither LP nor LN dropped (42.6 fF of the core's
2.7 pF) it took 27.5 s, and lumping them to VSS instead took 36.0 s.
scripts/merge_fingers.tcl now drops them, and span at tt moved from
1038.9 to 1039.5 MHz at code 0 and kept 901.08 MHz at code 31.

5.11 Planted faults after the redraw
------------------------------------

The wider varactor moved the VTUNE trunk under the Metal2 bridge of the
lp_wire_load patch, so the faulty copy shorted LP to VTUNE and failed its
own build. The bridge now runs 3.3 um outside the half, and the fault reads
64.85 fF of imbalance at tt against 50 fF. The bank fault patched
cells/lcvco_bank.spice alone, which no longer reaches the benches once the
core is extracted. It now draws the same unit on the bit-3 lines in the
bank's map as well, so LVS still matches and make layout rebuilds the
faulty core.

5.12 Replica pmos under the Metal1 area rule
--------------------------------------------

The VB replica pmos shrank to 0.25 um, and its source and drain Metal1 fell
under the 0.09 um2 minimum area. The bank script lengthens the stripes of
any finger under 0.3 um. A first cut that did this for every finger under
0.6 um broke the Metal1 spacing of the 0.5 um bias inverters.

5.13 VX track across the bank
-----------------------------

On the extracted core vb_ringing rose from 7.2% to 17.1% at tt and from
5.8% to 15.6% at ff_hot (`signoff run signoff/lcvco.toml`, 2026-12-23),
close to the 20% limit. Every generator net had a Metal3 track across the
whole bank, which put 64 fF on VX, 30 fF of it to the VB track beside it,
across the shunt device from gate to drain. The VX, VG and VREF tracks now
end at the generator's own contacts, which leaves 21 fF on VX, and the
vbstep bench gave 11.2% at tt and 9.7% at ff_hot (`signoff sim
signoff/lcvco.toml vbstep --corner C`).

5.14 Trim search walked on the extracted core
---------------------------------------------

The first whole run on the extracted core took 36 min of spec time on
8 cores, over the 30 minutes that CI may take. The trim searches of the
tune and start benches, which run at 27 C and 1.2 V of every corner
point, confirmed three or four codes by transient where two serve,
because one AC-to-transient factor of 1.012 predicted one to two codes
too high at ss and one too low at tt and ff. The ratio follows the process
(1.0044 at ss, 1.0139 at tt and 1.0180 at ff on the extracted core), so
scripts/vco.tcl now takes the factor by process. Every search then took
two transients, and CI on a clean clone took 30 min 31 s (commit ec28f0d),
still over. The start bench then ran last and longest, its own search
repeating the one that a tune point had made at the same process, so the
search result is now kept in the run's spec folder under a key of the trim
header, the netlist and the bench sources, and start reuses it. The
clean-clone CI run of db5089f still took 31 min 42 s. Its bench runs added
up to 12,718 s, 1590 s on 8 cores, and signoff starts them in the order of
the rows, so the three start_schematic runs (363 to 525 s each, with their
own searches on the schematic) began after 1240 s and ended the spec check
at 1844 s. CI time stays in signoff/pending.

5.15 Trim searches repeated at every tune point
-----------------------------------------------

The twelve tune points start together, so each found the trim cache empty
and ran the same search at 27 C and 1.2 V, four times for each process. A
point now takes a lock file beside the cache entry before it searches, and
the points that find the lock wait for the entry (scripts/vco.tcl). If the
holder fails, the next point searches itself. The two confirming
transients of a search, and the tune bench's runs at Vtune 0.2 and 1.0 V,
now run side by side, one ngspice thread each. The tt tune bench on four
cores (`signoff sim signoff/lcvco.toml tune --corner tt -j 4`) ran one
search for its four points and took 7 min 53 s of wall time and 26 min of
CPU time, with code 16 at 959.24 MHz at every point.

6. Model and trim logic
=======================

The model (models/lcvco.va) takes every parameter from block runs of the
extracted core at the corner where it is used (scripts/model_params.tcl):
the bank's bit weights and the fixed capacitance from the AC resonance at
codes 0, 1, 2, 4, 8 and 16, the varactor curve from the resonance at code 0
over VDD minus VTUNE from -0.3 to 1.5 V, the tank loss from the conductance
at resonance with the tail off, the growth rate from it with the tail on,
and the currents from the operating point. One transient at code 8 gives
the frequency correction fscale (since replaced by clarge, note 7.8), the
swing limit and the switching current.

6.1 One tanh step too coarse for the varactor
---------------------------------------------

A single tanh step left 37 fF of error against the extracted tank
capacitance at tt (5.8% of the varactor's span), because the curve has a
slope in depletion, a sharp step near 0.55 V and a slow tail up to 1.5 V.
The model's varactor is now a depletion slope with a sharp and a broad
inversion step, whose weights are solved exactly for each pair of step
shapes on a refined grid. The worst error at 26 bias points fell to
6.7 fF. The swing average then needed 24 points instead of 12, because the
sharp step is 76 mV wide against a half swing of 0.37 V. At tt the model
then agreed with the transistors within 0.05% at codes 0, 15, 16 and 31
with fscale = 1.0025 (`signoff sim signoff/lcvco.toml model --corner tt`).

6.2 ngspice errors passed the log check
---------------------------------------

vco::checked_log looked for error lines with the pattern
``(Error|ERROR|Fatal|FATAL)\b``, and in Tcl's regular expressions ``\b`` is
a backspace, not a word boundary. A deck that stopped on "Error on line"
(a model card that ngspice did not load) was therefore not voided, and only
the missing figure that followed it stopped the bench. The pattern now uses
``\y``, and tests/test_vco_log.tcl holds an error line, a fatal line, a word
that only begins with Error and a failed measure.

6.3 Tester's window log in the project's root
---------------------------------------------

signoff starts a command bench in the project's root, so ngspice and the
Icarus process under d_cosim run there too. The tester's window log, opened
by a relative name, was therefore written into the project's root, where a
clean-up of the tree deleted it while the run went on. The file name is
now given to iverilog as an absolute path in the run folder, and the first
run was restarted.

6.4 Counter clear released with the enable
------------------------------------------

The counter's clear, a clk_ref flop used as an asynchronous clear of the CK4
domain, fell on the same clk_ref edge on which the window's enable rose, so
the first synchroniser flop could see its input rise while its clear was
released. The count follows only the second flop, so no count was lost, but
the comment beside the clear said otherwise. The clear now releases one
cycle before the enable rises. The logic bench and the flow still pass
(`signoff sim signoff/lcvco.toml logic`, `... flow`).

6.5 Frequency window for CI time
--------------------------------

With the model, trim and flow benches CI would have run over its 30
minutes, and most of its CPU time goes into frequency transients of the
whole circuit. At ss_cold on the extracted core the window from 90 to
200 ns read within 0.004% of the window from 120 to 240 ns at code 0 with
VTUNE 0.2 V and at code 31 with VTUNE 1.0 V, and 80 to 190 ns within
0.008%. Every frequency transient now runs to 205 ns and counts 100 cycles
from 90 ns, which holds down to 870 MHz, 15% less time a run.

6.6 One swing for every code
----------------------------

With one tank resistance and the swing seen at code 8 for every code, the
model missed the transistors by 0.405% at ss_cold, code 31 (+0.17% at code
0, -0.41% at code 31), over the 0.4% limit, while tt agreed within 0.05%.
The bank's on-resistance and the inductor's loss at lower frequency raise
the tank conductance from 1.16 mS at code 0 to about 1.6 mS at code 31, so
the swing falls by about a quarter across the codes. At ss_cold, 1.08 V
minus 0.6 V puts the varactors 0.11 V below their sharp step, where the
swing-averaged capacitance grows with the swing, and the fixed swing put
15 fF too much at code 31. The model now takes the tank's loss conductance
of each bit from the AC with the tail off (gtank, gbit0 to gbit4) and the
current-limited swing of each code, scaled once to the swing at code 8
(kswing). At ss_cold the largest difference fell to 0.039% (`signoff sim
signoff/lcvco.toml model --corner ss_cold`).

6.7 CI time with the model, trim, logic and flow benches
--------------------------------------------------------

The clean-clone CI run of commit b0a70bf, with the shared trim search
(note 5.15), the shorter frequency window (note 6.5) and the model, trim,
modelfit, logic and flow benches added, took 28 min 5 s on 8 cores and
ended SIGNOFF PASS for both configurations. The spec check of
signoff/lcvco.toml took 1587 s and its faults 56 s. The run of commit
e2f47c6, after the varactor fit of note 6.8, took 27 min 44 s and gave the
same figures to the last digit printed. The run of commit 3f23365, with
the window of note 6.9, took 25 min 50 s. Note that the points of
a process that wait for its trim search hold their job slots idle for
about four minutes at the start, while the search's two transients run
side by side.

6.8 Varactor fit with cancelling steps at fs
--------------------------------------------

A review run of the model bench at the fs corner (fs, 1.2 V, 27 C, outside
CI) stopped on a parameter out of bounds: the fit had put the two steps at
0.43 and 0.45 V with -3.30 pF and +3.81 pF, which cancel each other at the
sampled points and still fit within a few femtofarads. The search now keeps
the broad step at or above the sharp one and wider, and rejects any shape
whose step weights come out negative. Refitting the AC runs kept from the
CI run of b0a70bf gave the same parameters at tt, ss_cold and ff_hot, and
fs gave 414 fF and 170 fF steps at 0.52 and 0.70 V with a worst error of
6.7 fF.

6.9 Frequency window too short at ss, 1.32 V, -40 C
---------------------------------------------------

A review run of the model bench at ss, 1.32 V and -40 C, inside the
specification's ranges but at no CI corner, stopped at code 31 with 99
whole cycles in the window of note 6.5, because the tank ran near 865 MHz
there and 100 cycles need 115.6 ns. The window now ends at 210 ns, 120 ns
long, which holds 100 cycles down to 833 MHz.

7. Benches without shared results
=================================

Every bench point, sample and fault copy now runs its own trim search at
27 C and 1.2 V of its process, and no bench reads what another run wrote.
The time that the repeated searches cost was won back by cutting each run
to what its figure needs.

7.1 Trim results shared through a cache
---------------------------------------

The search of one tune point was kept in the run's spec folder under a key
of the trim header, the netlist and five source files, and the other tune
points and the start bench read it (notes 5.14 and 5.15). The key held no
seed, so a row with samples would have taken the first sample's code for
every sample, and the points of a run were no longer independent runs. The
cache, its lock and their tests are removed, and vco::trim searches at
every call.

7.2 Trim prediction slow on the whole circuit
---------------------------------------------

The search predicted the code from 32 AC sweeps of the whole circuit, one a
code, which took 84 CPU s at tt (2.6 s a sweep, each with its own
operating point). On the core, buffer and inductor alone
(benches/tank.spice, CK1 loaded as by the first divider) a sweep took
0.15 s and gave the same resonance to 0.0013% (949.989 against
950.002 MHz at code 15). The prediction now runs on that deck and halves
the code range inside one ngspice run, since f falls as the code rises, so
it takes six sweeps at most and 0.9 CPU s in all. The confirming
transients and the tune bench's coverage transients run on the same deck:
a 300 ns run at tt, code 16, took 148 s against 177 s on the whole circuit
and read 959.026 against 959.038 MHz from 90 ns. The search's transients
end at 200 ns, which holds 100 cycles down to 909 MHz, since the codes
that it confirms bracket 960 MHz.

7.3 Merged netlist short of capacitance
---------------------------------------

scripts/merge_fingers.tcl dropped the 1,480 couplings under 0.1 fF that
touch neither LP nor LN (43.1 fF in all, up to 7.1 fF at one node), while
signoff/lcvco.toml said that every capacitor was kept. Each such coupling
is now folded into a capacitor from each of its two nodes to VSS, so every
node keeps its whole capacitance. Every node concerned already had a
capacitor to VSS, which takes the folded value, so the merged netlist
still holds 1,740 capacitors. The span bench at tt (`signoff sim
signoff/lcvco.toml span --corner tt`, with each netlist through
-D merged=) gave 1037.94 and 900.028 MHz with the couplings dropped and
1037.35 and 900.029 MHz with them folded, in 4 min 50 s of wall time each,
run side by side.

7.4 Header parameters overridden by the bench sources
-----------------------------------------------------

benches/sources.spice set `.param iref=100u kick=10u vstep=0 tstep=1`,
and in the decks that the Tcl benches write it came after the signoff
header, so `signoff sim ... --at iref=90e-6` changed nothing and the start
bench printed the same figures at 90 and 110 uA. The nominal conditions
now stand alone in benches/conditions.spice. scripts/vco.tcl sets the
header's own values of them again after the harness, as signoff does after
a plain deck, and fails on a header parameter that no bench source reads.
The plain decks no longer set vdd. runs/iref.md holds the start bench at
ss_cold and ff_hot with IREF at 90, 100 and 110 uA (make iref).

7.5 Start and power runs cut to their figures
---------------------------------------------

The start bench ran to 400 ns and averaged its swing from 300 ns. It now
ends at 300 ns, 100 ns past the 200 ns limit, and counts the tank and CK4
frequencies over the last 180 ns. One 400 ns run at tt, code 16, measured
both ways gave swing 0.6860 V, settle 62.54 ns, ratio 4.00000 and output
levels 99.796% either way, and a tank frequency of 958.999 against
958.993 MHz. The power bench started from the operating point and ran to
300 ns to average 30 CK4 cycles after 150 ns. It now averages 10 cycles
after 100 ns of a 150 ns run: 2.2855 mW against 2.2854 mW from the same
run at tt.

7.6 Tester run on the model
---------------------------

The tester's search on the whole transistor circuit runs at about
1.5 CPU seconds a nanosecond, about 12 CPU-hours for its 37 us, and never
finished. make tester now runs the trim logic through d_cosim against the
model, with parameters from block runs of the extracted core at 27 C and
1.2 V, at the five process corners of the kit, and goes on after done as
a tester does: the code and miss are read, the fuse inputs take the code,
rst_n and trim fall, and the supply is cycled with rst_n asserted. Reset
clears code, done and miss, so they are read from the event row 20 ns
after done and not at the end of the run. Every process passed
(runs/tester.md). On the transistor deck, 150 ns runs with other
adc_bridge and d_cosim delays, reference and bank edges of 1 ns, a 16 ps
maximum step, a reversible d_cosim or buffers in place of the logic all
kept the same number of time points (63,821), about twice that of the
deck with no digital part (runs/tester_rate.md), so none of them cuts the
transistor search.

7.7 Model supply current fitted at the operating point
------------------------------------------------------

The model's buffer current was taken from the operating point, where the
buffer's self-biased inverters sit at their trip points, and the divider
term from one transient, so kdiv came out negative (-5.7e-15 A/Hz at tt)
and ibuf ran from 24 to 820 uA over the corners. itail is now the mean
center-tap current of the transients at codes 0 and 31, and ibuf + kdiv f
is their supply current less the tap current and IREF, with kdiv held at 0
or more. At tt, for example, kdiv became 1.41e-13 A/Hz and ibuf 50 uA, and
the model's supply current was within 0.38% of the whole transistor
circuit at the runs that the fit does not use (`signoff sim
signoff/lcvco.toml model --corner tt`).

7.8 Model at the ends of the tuning range
-----------------------------------------

The model bench now compares the model with the transistors at VTUNE 0.2
and 1.0 V at code 16 (row model_vtune, 0.4% at most). Before, the model
met it at tt (0.0761%) and ff_hot (0.1817%) but not at ss_cold, where it
read 0.6165% at VTUNE 0.2 V. The cause was in two terms. The large-signal
correction fscale scaled the whole frequency by the ratio found at code 8
and VTUNE 0.6 V, so it scaled the varactor's part of the tuning curve too,
and the tank's loss, and so the swing over which the varactor is
averaged, did not follow VTUNE at all.

Attempt 1 let the loss follow VTUNE: the AC run reads the conductance at
each resonance of its bias sweep, and its slope against the tank
capacitance gives kloss, close to r / l, the inductor's series loss seen
across the tank. Alone it did not bring ss_cold under the limit; its run
folder was lost with a restart of the machine, and its figures are not
kept.

Attempt 2 replaced fscale by a capacitance clarge added to the tank and
found by the secant method so that the model meets the code 8 transient,
and solves the swing and the varactor's average over it together in four
passes, with kloss applied to the averaged capacitance. The model bench
(`signoff sim signoff/lcvco.toml model --corner C`) then read:

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune_agree_pct
     - VTUNE 0.2 V, transistors / model (MHz)
     - VTUNE 1.0 V, transistors / model (MHz)
     - clarge (fF)
   * - tt
     - 0.1248
     - 912.29 / 912.26
     - 1018.3 / 1017.1
     - -11.941
   * - ss_cold
     - 0.3055
     - 899.51 / 902.25
     - 995.59 / 997.58
     - -25.089
   * - ff_hot
     - 0.3643
     - 926.57 / 924.78
     - 1022.8 / 1019.1
     - -0.335

At tt and ff_hot the figure grew against fscale but stays under the
limit; the worst code error at VTUNE 0.6 V stayed under 0.15% (0.0619%
at tt, 0.143% at ss_cold, 0.0902% at ff_hot) and the supply current within
0.67%. These runs still carried fscale as a parameter held at 1; it was
then removed from the model, the trim bench and the tester.

7.9 Pushing deck lost its figures
---------------------------------

The first run of the pushing deck ended with `RHS
"abs(vdd_held_code0_mhz_per_v)" invalid`, because every tran opens a new
plot and the vectors of the earlier runs cannot be seen at the end. Each
run now prints its figures at once, and the two VDD-referenced figures are
carried to the final maximum as control variables. The supply ramp pushes
VTUNE up through the varactors and it settles through 1 kohm and 10 pF,
so at code 0 and tt the frequency took about 130 ns to settle within
0.01 MHz; a first window at 60 ns would have put about 8 MHz/V of error on
a 21 MHz/V figure. The windows therefore start at 100 ns and 40 ns after
the supply step. On the core and buffer alone the bench read -199.43 and
+20.51 MHz/V at code 0, as on the whole circuit (-199.41 and +20.51), in
926 CPU s against about 1,100 s.

7.10 Planted bank fault on the longest bench
--------------------------------------------

With the model and modelfit benches merged, the planted bit-3 slip reran
the whole model bench, seven transients of the whole circuit, at the three
corners: about 2,700 CPU s where the three modelfit AC runs took about
200 s, some 5 minutes of CI on 8 cores. The trim bench fits the same bank
weights from its own AC run at 27 C and 1.2 V for the model that the
logic searches, and now prints them, held by the project's row
trim_bank_weight. The fault fails that row (1.1268 LSB at tt in a patched
copy, `signoff sim signoff/lcvco.toml trim --corner tt`, with the search
still ending at code 16), and model_bank_weight keeps the figure at each
corner's own supply and temperature.

7.11 CI over 30 minutes
-----------------------

The CI run of commit 4c428c2 on a clean clone (bash .ci/run with an empty
HOME, 2026-12-24) ended SIGNOFF PASS for both configurations after 47 min
50 s of wall time on 8 cores, against 25 min 50 s for commit 3f23365 before
every bench point ran its own search, the model bench gained its VTUNE ends
and supply current runs, and the pushing bench and the trim bench's bank
weights were added. The spec stage took 2257 s and the planted faults 571 s.

Read from the run folder, the Tcl benches used about 212 CPU-minutes: tune
97 (twelve points, each with its own search at 27 C and 1.2 V and its
two coverage transients), model 51, start 18, trim 16, the bank-weight
fault's trim bench 16 and start_schematic 14. The plain decks (span,
steps with 30 samples, power, pnoise, vbstep, pushing), one ngspice thread
each, took about 41 minutes of wall time between them, so at most that of
CPU, and the flow bench about 5. At some 255 CPU-minutes even a perfect
packing on 8 cores takes about 32 minutes. The packing is not perfect: the pushing deck, eight
transients in one ngspice run (762 s), started last, at 1495 s, and ran
alone for its last 10 minutes, and the faults run only after the spec
stage, the bank-weight fault's three trim benches taking 391 s at tt.

The CI run of commit 7b80a72, which shares more code between the benches
but runs the same decks and printed the same figures, took 52 min 18 s
(spec stage 2325 s, faults 764 s, the pushing deck 835 s from 1490 s), so
the wall time moves by some 10% from run to run on this machine. The
figure stands in signoff/pending as ci_time. Still to try: the
pushing deck as separate runs or earlier in the order, shorter counting
windows in the search's confirming transients (each counts 100 cycles
from 90 ns, checked against its old figure at one corner as before), and
the tune bench's two coverage transients on a shorter run.

The CI run of commit 8dbfdc4 added the power-down bench (one 700 ns run of
the whole circuit at each corner and a second at tt) and the model's start
from EN, and took 52 min 50 s (spec stage 2528 s, faults 604 s with the
buffer feedback fault's power-down bench at tt).

With every block extracted (the buffer's and dividers' own netlists and the
inverter load from the kit's layout), the lcvco spec stage of commit
40a8ffb took 3607 s in a CI run that a restart of the machine cut off
after that stage, and 4709 s in the next, whole, CI run of the same commit
(96 min 58 s of wall time), which shared the machine with other
simulations. The rise from 2528 s comes from the extracted buffer and
dividers in every transient of the whole circuit. The CI run of commit
a14ec41, with the tail switches and three more block configurations, took
101 min 33 s (spec stage 4145 s, planted faults 1560 s, the logic fault
added).

7.12 Benches past the time-out with the span at every extreme
-------------------------------------------------------------

With the span bench at its twelve points, the CI run of commit 7bc713d on a
clean clone ended its spec stage after 5228 s with the power-down bench at
ss_cold stopped by signoff's 30 minutes, so start_from_en,
powerdown_stress and ck4_asleep had no figure there. The load average
stood at 11 to 12 on 8 cores, and by the times of their run folders start
at ss_cold took 28 minutes, power-down at tt 28, and the model and
amplitude benches at ss_cold 23. The run was stopped in its planted faults.
These four benches now allow 60 minutes (signoff/lcvco.toml), as the
pushing deck allows 90.

7.13 CI past its two hours
--------------------------

The CI run of commit 0c47d43 ended its lcvco spec stage after 5549 s, 39
of 41 items passed and the span rows open, and was stopped at 7200 s in
its planted faults. signoff gives the five faults the 8 cores between
them, one each, so the bank-weight fault ran the trim bench at its three
corners one after another: each an AC run, a 210 ns run of the whole
circuit and the logic's search on the model, which alone took about 8.5
minutes at tt. The trim bench took 906 s of wall time at tt (`signoff sim
signoff/lcvco.toml trim --corner tt`, with the shorter window below), so
that fault took over half an hour, and the power-down fault's bench at tt,
two 700 ns runs of the whole circuit side by side, 870 s.

Four changes cut the runs to what their figures need:

1. The frequency window of every transient of the tune, trim, start and
   model benches and of the span deck is 50 cycles from 90 ns, and the
   run ends at 152 ns in place of 200 or 210 ns. runs/window.md (make
   window) read one 210 ns run at ten points of process, supply,
   temperature, code and VTUNE both ways: 50 cycles read 0.0003 to 0.0056%
   above 100 cycles, and 0.0011% below at one point, while 40 cycles from
   60 ns read up to 0.069% above, so the window still starts at 90 ns. The
   model fit takes the swing over the same window and the supply and tap
   currents over the last 48 cycles, 12 whole CK4 cycles. At tt the trim
   search's transients took 113 to 123 CPU s against 144 to 161 s, and the
   tune bench read within 0.002% of its old figures at its two -40 C
   points; the model bench read agree_pct 0.0557, vtune_agree_pct 0.1176
   and current_err_pct 0.347 at tt (0.0554, 0.1203 and 0.343 in the CI run
   of commit 2df7e96) and vtune_agree_pct 0.3598 at ff_hot (0.3614).
2. The pushing deck counts 50 cycles in each window, with the supply step
   at 160 ns and each of its four runs 262 ns long in place of 340 and
   370 ns. At tt it read 20.04 and 15.80 MHz/V with VDD - VTUNE held and
   -197.1 and -160.4 MHz/V with VTUNE held to VSS at codes 0 and 31
   (20.69, 16.3, -197.5 and -160.6 MHz/V in the datasheet's run). The
   VTUNE current over the first window, 100 to 148 ns, read -0.18 to
   -0.41 uA against -0.09 to -0.22 uA over 100 to 200 ns, since the
   varactors' current still falls after the ramp: it is a figure of that
   window and not a settled one.
3. The transient decks use KLU, which ran a 152 ns run of the whole circuit
   in 204 CPU s against 231 s with Sparse 1.3 and read the same frequency
   to 0.00001%. The AC and noise decks keep Sparse 1.3.
4. The bank weights that the trim bench's model takes come from its AC run
   alone, so the bank_weights bench runs that AC deck and prints them
   (31 s at tt, 0.039 LSB as in the trim bench), and trim_bank_weight
   reads it. In a copy with the bit-3 fault planted it read 1.1265, 1.1167
   and 1.1379 LSB at tt, ss_cold and ff_hot.

The CI run of commit 2d5a83f on a clean clone (bash .ci/run with an empty
HOME, 2026-12-26) exited 0 after 80 min 11 s of wall time: lcvco ended
SIGNOFF OPEN on the two span rows, its spec stage in 3759 s and its five
planted faults, all caught, in 713 s, and the seven block configurations
ended SIGNOFF PASS. Every other row kept its status. Against the CI run of
commit 2df7e96 and runs/span_attempts.md, tune_low at ff_hot read -3.550%
against -3.551%, span_high at ss_cold 1003.47 against 1003.40 MHz, and
trim_model at ss_cold, whose model is fitted over the new window,
0.2295% against 0.2255%.

8. Power-down
=============

EN low cuts every branch of the macro (datasheet section 10). The notes
below are the failures met while it was built.

8.1 Buffer feedback switch at the input
---------------------------------------

The first feedback switches were small and sat at INP and INN, which stay
near mid-rail. There a switch is about 1.8 Mohm at ss_cold and strongly
nonlinear, and the CK1 duty cycle moved by +0.5% (block bench
buffer_divider at tt). The switches now sit at the stage-1 outputs P1 and
N1, which are near a rail for most of the cycle, and the duty stays within
0.1% of its old value (49.93 and 49.87% at tt before and after). A run with
the clamps and dummies alone left the duty unchanged, so the switch alone
had moved it.

8.2 Bank bias lines left at the PMOS threshold
----------------------------------------------

With VB held at VSS, an off bit's PMOS complement has its source at VSS
and cannot pull its BIAS line below |Vtp|. The switch nodes of the off
units stayed near 0.3 V and leaked down through their MIMs from the tank,
so the first power-down run (tt, schematic core) read 1.51 uA, 1.86 and
1.16 uA in the two halves of the window, against a settled operating point
of 52 nA. An NMOS per bit on ENB now holds each BIAS line at VSS in sleep,
and the switch nodes are at VSS within the window (0.5 uA in the next run
at tt on the extracted core, most of it in EN, see 8.3).

8.3 EN's current counted both ways
----------------------------------

The bench first counted the magnitude of EN's current. The restart
helper's delay capacitor (0.32 pF through 200 kohm) discharges into EN for
some 100 ns after it falls, 0.64 uA at the start of the window, which the
EN driver sinks to VSS and no supply provides. The bench now counts EN's
current only where it flows out of the driver. With that the supply's own
current over the window was 0.19 falling to 0.06 uA at tt on the extracted
core, still settling, and it is printed in two halves.

8.4 Restart helper stopping sharply
-----------------------------------

The first restart helper was a PMOS of about 2.5 kohm switched off by a
sharp one-shot after about 40 ns. VB overshot its run value and then
dipped below it when the helper stopped, and from below only the feed
restores VB, because at the run value the feed exceeds the follower's own
current by about 1.5 uA at ss_cold. VB took 75 ns at tt and 107 ns at
ss_cold to come back within 1% (code 0, scratch decks on the extracted
core). The helper is now two PMOS in series, the upper gate on EN delayed
by 200 kohm and 0.32 pF, so it fades out and VB comes down to its run value
from above, where the shunt corrects it. VB is back within 1% in 72.5 ns
at tt, 77.0 ns at ss_cold and 62.8 ns at ff_hot, and in the power-down
bench the swing settled within 32 to 43 ns of EN rising (CI run of commit
8dbfdc4). The margin to the 100 ns that VB was given is 23 to 37 ns.

9. Whole macro drawn
====================

The buffer, the dividers and the macro were drawn after the core, and each
block now enters every bench of signoff/lcvco.toml as its extraction. The
failures met on the way are listed below.

9.1 Buffer latch stuck at ss_cold
---------------------------------

With the drawn wiring and the schematic's sizes, CK1 stopped toggling at
ss_cold. Stage 1 swings only about 0.5 V there, and stage 2 (2 um / 1 um)
could no longer overturn the weak latch once its nodes carried their
wiring. The P2 and N2 gate tracks also ran side by side and coupled
1.7 fF, which counts twice because the nodes swing in antiphase. The tracks
were parted by EN and ENB (0.6 fF), which brought CK1 back at a 20% duty,
and stage 2 was widened to 3 um / 1.5 um, which restored the duty (49.66 to
49.94% over the corners, signoff/sqbuf.toml) for about 5% more buffer
current.

9.2 CK1 preshoot on the extracted buffer
----------------------------------------

The schematic's CK1 went about 93 mV past each rail at ss, 1.32 V, -40 C,
where the driver's Cgd passes the fast P3 edge straight to CK1. On the
extraction, the 7 fF of wiring on CK1 and 6 fF on P3 slow that edge, and
the same bench gives 36.2 mV (82.6 mV on the schematic), within the 50 mV
row ck1_overshoot, with no change to the driver. The first divider's worst
stress fell from 1.435 to 1.418 V (the divider block bench with the
extracted buffer, by hand).

9.3 Buffer's resistor markers lost
----------------------------------

The buffer script deleted its file of rhigh markers (EXTBlock and nSD)
before writing the GDS, and Magic copies a read-only cell from its file
only when it writes, so the bars lost their markers. The markers now stay
in build/sqbuf/markers.gds.

9.4 Divider capacitors and speed
--------------------------------

The kit's MIM generator draws nothing smaller than 2 x 2 um, so the
1.5 um capacitors on S1 and S2 could not match in LVS. Both are 2 x 2 um
(6.3 fF) in the schematic now. The extracted divider toggles up to
1400 MHz at ss_cold against 2000 MHz for its schematic, because the
TopMetal1 arms of its node capacitors and its tracks add 4.3 to 6.6 fF to
A, B and D. It holds the row div_max_toggle (1270 MHz) with 10% margin,
and 33% over the 1055 MHz of code 0. The n-tap under its VDD rail first
stood 0.05 um from the NWell edge (NW.e wants 0.24 um).

9.5 Device cells read twice into the macro
------------------------------------------

The generators name a device cell by a code of its parameters, so the
buffer's and the divider's GDS both hold cells such as
sg13_lv_nmos_TASPJJ. With gds unique, Magic renamed the second copy, lost
its place in the read-only file and wrote a GDS that KLayout could not
read. The two copies are the same device, and the macro now reads such a
cell once (gds noduplicates).

9.6 Core left behind when the macro moved
-----------------------------------------

The macro is drawn in the core's frame and moved to a lower-left corner at
0,0 before it is written. The first move left the core's instance where it
was, because the selection held the insides of the expanded core rather
than the instance. The blocks are unexpanded before the selection now.

9.7 Inverter load missing from the command benches
--------------------------------------------------

The bench load sg13g2_inv_1 is now the kit's layout, extracted, and the
harness no longer includes the kit's standard-cell netlist. The command
benches list their blocks, and the start bench failed on an unknown
sg13g2_inv_1 until the inverter joined each list.

9.8 CK4 beside EN
-----------------

CK4 and EN first ran down the channel right of the core 1.4 um apart,
and the macro's extraction showed 7.6 fF between them. The VDD strap now
runs between the two, and the coupling is 2.2 fF.

9.9 Buffer fault after the buffer was drawn
-------------------------------------------

The planted fault buffer_feedback_closed_asleep first put the gates of the
buffer's feedback switches on the rails in cells/sqbuf.spice alone. Once
the benches simulate the buffer's extraction, a slip in the schematic no
longer reaches them, and the layout script draws gates only onto its gate
tracks, so a gate on a rail cannot be drawn without new routing. The
fault now plants a slip that the layout can make, in the schematic and the
layout together: the NMOS feedback switches take their gates from the ENB
track instead of EN. The feedback is then closed in sleep, as before, and
open while the buffer runs. Swapping both switches' enables shorted EN to
ENB, because their gate stubs share one x.

9.10 Extraction budgets, second and third attempts
--------------------------------------------------

Two more attempts were made at each of the core's missed extraction
budgets (runs/extraction.md section 6). The non-MIM capacitance across LP
and LN fell from 251.1 to 217.9 fF, still 17.9 fF over its 0.2 pF, once
the varactor's top contact row was taken out of every source and drain
stripe (which ended 0.21 um from the gate pads) and its straps and the
bank's TopMetal1 crossings were narrowed. The fixed MIMs grew from 17.82 to
18.14 um to keep code 16 at 960 MHz, and span_high at ff_hot gained
0.5 MHz. Magic's junction area of the varactor's VTUNE diffusion fell by a
third with the contact row, since it counts contact area, and that
junction lies outside the tank.

Cutting the switch's Metal1 stripes back to its contacts took each off
unit's switch node from 7.0 to 7.7 fF down to 6.2 to 6.8 fF, against a
budget of 1 fF, and raised step_max at ss_cold from 0.648 to 0.664%. With
the fixed MIM grown to spend the span gain, it was still 0.659%. The span
rows fix the tank at codes 0 and 31, and with it the step at code 0, so a
smaller off capacitance moves margin from step_max to span. Both cuts were
reverted, and the budget would need a smaller unit MIM. A fixed MIM of
18.135 um was avoided because the generator places it by its centre, and
half of it would fall off the 5 nm grid.

9.11 Model fit lost its probe
-----------------------------

The model's AC block runs read the tail current through a probe that
scripts/model_params.tcl puts in the inductor's center-tap line. Once the
tank harness returned the center tap through its inductance (lct, 0 in
every bench but steps), the fit found no line to probe, and the model and
trim benches stopped at every corner in the first whole run (CI of commit
74a948a, stopped after the spec stage). The probe now goes into the
center-tap inductance's line of the tank harness, or into the inductor's
line of the whole-circuit harness, and a unit test builds the tank harness
and probes it.

9.12 Buffer current below zero at DC
------------------------------------

The model takes the buffer's, dividers' and bias current as ibuf + kdiv f
through the runs at codes 0 and 31. With the buffer and dividers
extracted, that line crossed zero at -36 uA at ss_cold, because the
current rises faster with frequency than its offset allows, and the model
bench stopped there (CI of commit caa5912). Where the line crosses zero
above DC, and each run's current over its frequency lies within 10% of the
other's, the current is now taken as kdiv f through the mean of the two
runs. A current far from proportional still fails the fit, and the row
model_current still holds the fitted current to 5% at codes 8, 15 and 16.

10. Amplitude control
=====================

The tail mirror is split into a fixed part of 22 units and segments of 2, 4
and 8 units on their own gate lines, which the switch cell (lcvco_tailsw)
ties to IREF or to VSS under the code amp[2:0]. Code 5 is the 1.6 mA of the
fixed tail before, and the range is 1.1 to 1.8 mA in 0.1 mA steps. A peak
detector (lcvco_pkdet) and two clocked comparators (lcvco_cmp) give the
logic its flags.

10.1 Tail rows too wide for the centre column
---------------------------------------------

The tail had two rows of 17 fingers at a 2 um pitch. The segments need 19
a row, which at that pitch ran into the varactor's inner trunks. Four rows
of 10 would have fitted the width but not the height under the pair. The
pitch is now 1.9 um, which leaves the fingers' diffusions 0.22 um apart,
the tracks end 0.25 um short of the trunks, and the second row is the first
turned end for end, so every group keeps its centroid on the axis. At that
pitch the via pads of two neighbouring stripes on the same track left a
0.16 um Metal1 notch at the row's right end (the kit's DRC, M1.b), so such
stripes are now joined on Metal1 at their track.

10.2 Segment gate lines shorted to VTUNE
----------------------------------------

The gate lines first rose from the band under the varactor to the tail
rows on Metal4, which crossed the varactor's Metal4 VTUNE bar, and the
core's LVS reported VTUNE shorted to G0, G1 and G2. They now rise on
Metal5 and turn onto Metal4 only in the band.

10.3 Segment switches slow at ss_cold
-------------------------------------

With IREF at 0.556 V and VDD at 1.08 V, both devices of each pass gate are
near threshold at ss_cold, and with 1 um devices the largest segment's gates
stayed more than 5 mV from IREF for 123 ns after the code stepped
(signoff/lcvco_tailsw.toml, tailsw_settle). The pass gates are now 2 um a
side, which gives 47.7 ns at ss_cold and under 8 ns at tt and ff_hot,
against the 333 ns between the loop's steps. The same run shows IREF dip by
78 to 127 mV when all three segments switch on at once, the charge that
their gates take from the mirror's line.

10.4 Code pins found at their track labels
------------------------------------------

The switch cell labelled its A tracks with the same names as its A pins,
so the macro script found the track's point label instead of the pin and
drew 5 nm wide pin lines, which the kit's DRC refused (M2.a). Only the
internal AB tracks are labelled now.

10.5 Peak detector sink drifting over the corners
-------------------------------------------------

A single 0.5 um / 1 um sink carried 0.72 to 0.99 of its nominal current
between ss_cold and ff_hot, against the reference's 4 um fingers, because
of the narrow-width effect, and put the low threshold at ss_cold near
0.44 V. One 4 um / 4 um device was worse (1.18 to 1.48). Each sink is now
four of the reference's own 4 um / 1 um fingers in series, which track at
0.94 to 0.98 (signoff/lcvco_pkdet.toml).

10.6 Threshold resistor
-----------------------

rhigh moves by 25% over process and by -2300 ppm/K, which would add to the
thresholds' spread over temperature. The string is rppd (10%,
+170 ppm/K), whose process shift partly cancels the detector's own drift
with temperature.

10.7 Tank ripple on the detector's outputs
------------------------------------------

In the first layout the LP and LN tracks crossed the REF and DH lines with
0.17 fF each, and the extraction showed 1.8 to 1.9 mV of 960 MHz ripple on
them (none on REF in the schematic). REF and DH now rise between the sink
stacks, inside the LP and LN tracks, to pins at the top edge, and REF
carries 0.6 mV.

10.8 Detector settling read at a ripple crossing
------------------------------------------------

The pkdet bench first took the settling time as the last crossing of the
5 mV band, and at ff_hot the ripple crossed it at the next step, which read
1501 ns. It now takes the last sample within each hold that lies more than
5 mV from the final level. The bench also lost its supply value once,
because a value made with let in the operating point's plot cannot be read
after the transient; it now saves v(vdd).

10.9 Detector layout spacing
----------------------------

The RSRC track sat 0.20 um from the HOLD via pad (Metal2 spacing), and
after the reroute 0.3 um lines met larger via pads with notches on Metal2
and Metal3. The track moved up to 10.9 um and the lines are 0.4 um wide.

10.10 Comparator too slow at ss_cold
------------------------------------

At ss, 1.08 V, -40 C and an input level of VDD - 0.45 V the PMOS input pair
of the StrongARM latch runs in weak inversion, about 0.5 uA/um at best, and
the first sizing took 12 ns from the clock to the output. The inputs were
widened and the P and Q nodes are no longer reset, so each evaluation
starts near the PMOS threshold, which saved about 3 ns. The extracted
comparator still takes 5.74 ns against its 5 ns row (3.98 ns on the
schematic); the X and Y wiring (6.2 fF each) and the output nodes cost the
rest. Spreading the X and Y tracks took it from 6.15 to 5.74 ns but the
cell to 302 um2, over its 300 um2 row. A 4 um tail, a 0.7 um inverter PMOS
and 0.13 um latch PMOS reach 5.0 ns but raise the offset at VDD - 0.8 V.
All three rows stand in signoff/pending.

10.11 Wide single fingers in the comparator
-------------------------------------------

A 24 um single finger carried less current than a 16 um one in the kit's
model, and the comparator never decided at the high end of its input range.
Every device of the comparator is now made of 3 um fingers.

10.12 Tolerance read as hysteresis
----------------------------------

With reltol=1e-4 the comparator's threshold moved by up to 0.94 mV with its
previous decision, and with tight tolerances the shift vanished. Its
configuration sets reltol=1e-5, and the cmp_offset bench holds the memory
of the previous decision to 1 mV (0.25 mV at most in the run of
signoff/lcvco_cmp.toml).

10.13 Comparator offset at the low end
--------------------------------------

At VDD - 0.8 V the input overdrive is high and the latch's own mismatch
reaches the input (xmpx and xmpy at 0.28 of their offset, xmnx and xmny at
0.14, measured with a 10 mV gate source). A 2 um tail now limits the
current there and the latch devices are 0.25 um long, which leaves 3 sigma
at -10.07 mV over 30 samples against 10 mV (signoff/pending). In the first
extracted layout the inverted clock coupled 1.19 fF into Y and 0.30 fF into
X, and the comparator decided wrongly at 5 mV. The channel tracks were
reordered, the Y drop mirrored and the inverted clock run the full width,
which leaves 6.2 fF on each and a systematic -1.5 mV, from the P and Q
wiring (5.9 and 6.5 fF).

10.14 Amplitude loop logic
--------------------------

The synchronisers on update, amp_high and amp_low were first given a false
path, as EN has, and the flow's check_setup reported three unconstrained
endpoints, because these flops take their input from the port. They are
timed as clk_ref inputs like trim and start. In the testbench a variable
named before failed in Icarus, since it is a SystemVerilog keyword. The
loop's reset code was first 4, from a tail plan of 24 fixed units; the
drawn tail has 22 (note 10.1), so the reset code is 5, which is 1.6 mA.

10.15 Tail code range against the inductor's Q
----------------------------------------------

Two start benches outside CI checked the ends of the range on the extracted
blocks (signoff sim of the start bench with rs and amp set, commit a03729c):
at ss_cold with Q 16 (rs 1.885 ohm) and code 0 (1.1 mA) the swing settled
at 0.640 V, and at ff_hot with Q 9 (rs 3.351 ohm) and code 7 (1.8 mA) at
0.540 V, with stress 1.194 and 1.429 V. The range therefore brings the
swing at ss_cold with Q 16 into the middle of its window, but at ff_hot
with Q 9 even code 7 leaves it under the detector's low threshold
(0.56 V), so the loop stays at 7 there with the swing at 0.54 V. The
amplitude bench, which would show this at every corner, is not built.

10.16 Detector and comparators in the macro
-------------------------------------------

The first plan stacked the detector and both comparators on the axis above
the buffer, which would have made the macro about 204 x 330 um, over the
60,000 um2 of the macro_area row. The detector alone now sits on the axis
(31.4 um more height, 59,772 um2), and the comparators take the top row of
the LN side's decoupling array, which the taller outline made one row
longer (21 capacitors instead of 12). The flags and the clock then share
the channel right of the core with CK4. With AHI first laid beside CK4 on
Metal3, the extraction gave 16.0 fF between them, so that every CK4 edge,
unrelated to clk_ref, would have kicked AHI. AHI now runs on Metal2 at the
channel's outer edge (3.4 fF to CK4) and CLK, which is driven from outside,
lies beside CK4 instead (16.0 fF). CLK couples 20.4 fF to ALO, but its
rising edge, on which the logic samples, can only push a low ALO up, by
about a quarter of the supply by the ratio of the extracted capacitances,
short of the logic's threshold; no bench has checked that estimate. ALO
couples 16.3 fF to the detector's IREF line and changes only with a
decision. The detector's stubs on Metal5 add 5.3 fF to LP and 5.5 fF to
LN, and the IREF line, where it passes under the LN bar, 3.7 fF to LN
alone (runs/macro_extraction.md).

10.17 Comparator redrawn for speed, area and offset
---------------------------------------------------

In the second layout (note 10.10) X crossed half VDD 4.46 ns after the
clock edge at ss_cold, against 3.21 ns on the schematic, and the
inverters and the NAND latch took 1.28 ns more to OUT (0.77 ns on the
schematic). On the schematic at ss_cold each fF on both X and Y cost
0.2 ns, on P and Q 0.074 ns and on XB and YB 0.054 ns, so the X and Y
tracks, four column pitches long and passing over the OUT track, cost the
most. The cross-coupled pair now stands in the two middle columns with the
reset devices beside it and the inverters outside, which leaves 4.55 fF on
each of X and Y. A first try ran CKN between X and Y as a shield; it put
1.6 fF of CKN on each and gave a threshold of -3.3 mV with no mismatch,
since a CKN edge coupled into X alone moves the threshold by about
40 mV/fF. CKN now climbs at the left end, outside the input row. The input
row's tracks run T P Q T, so that P and Q carry 7.54 and 7.57 fF instead of
5.9 and 6.5 fF.

The sizes came from offset runs at VDD - 0.8 V on the second layout's
extraction with the sizes edited in, 30 fixed seeds and one side of the
previous decision only, which rank the options but are not sign-off
figures: sigma fell from 3.04 mV to 1.90 mV with 4 um input fingers, 1.5 x
0.13 um latch PMOS and 0.5 um latch NMOS, while a 4 um tail raised it to
4.12 mV. The latch PMOS is 1.4 um, the widest whose diffusion clears the
tap in the VDD rail, and the tail stays at 2 um. The channel lost 0.7 um
and the cell is 18.4 x 16.22 um.

The three attempts on the open rows were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Clock to OUT at ss_cold (ns)
     - Area (um2)
     - Offset at VDD - 0.8 V, 3 sigma (mV)
   * - First extraction, X and Y 0.66 um apart
     - 6.15
     - not recorded
     - not recorded
   * - Second, X and Y 0.96 um apart (commit 5d226f4)
     - 5.74
     - 302.48
     - -10.07
   * - Third, redrawn and resized (commit 462ee5f)
     - 4.33
     - 298.45
     - -6.70

The third meets every row of signoff/lcvco_cmp.toml on the extracted cell
(signoff run of commit 462ee5f). The kickback, which no row judges, rose at
ss_cold from 30.6 to 38.7 mV (4.2 to 7.0 mV differential) with the larger
input devices.

10.18 Detector flags of the model at zero state
-----------------------------------------------

The model's first runs with the detector's flags failed with "Transient op
failed, timestep too small". The flags read the envelope of the state,
sqrt(x^2 + y^2), whose derivative is 0/0 at the zero state of the
operating point. 1e-12 is added under the root, and the growth term keeps
its own radius.

10.19 Model parameters altered along a ramp
-------------------------------------------

The temperature ramp changes the model's parameters in a paused run by
altermod. A line holding l changed nothing, since ngspice takes l as a
device length, and a line of 34 parameters was applied only in part: after
the -40 C set was altered to the 30 C set, the swing read 0.5278 V against
0.5198 V from a static run at the 30 C set. With one parameter to each line
the two agree within 0.12%. The ramp now alters only the parameters that
change, one to a line, and never l; the first whole ramp, made before this,
disagreed with the equations by about 6% in swing and was discarded. The
stop condition is deleted before each resume, as in the trim loop.

10.20 Time reversal in the amplitude loop's cosimulation
--------------------------------------------------------

With a 40 ps step limit in the ramp, ngspice rejected a step at a code
change and went back 9.5 ps, past the last event of the logic, which had
10 ps of delay, and the run failed with "time reversal in Icarus Shim
VPI". The amplitude loop's logic has 100 ps of delay. The trim loop keeps
its 8 ps step and 10 ps delay.

10.21 Model swing at low Q
--------------------------

Against the whole transistor circuit, at the code that the loop chose, the
model overstates the swing at Q 9 by 4.5 to 8.4% and is within 1% at Q 16
(amplitude bench, signoff sim at commits 0feac38, 8edbf4d and bfeb324).
Its swing scale is fitted at Q 12 and code 5 only, and at low Q the pair no
longer switches fully, so the swing falls faster than (2/pi) I / G. At
ss_cold with Q 9 the loop on the model stopped at code 6, where the
transistors give 0.548 V, just under the detector's low threshold of
0.550 V, so the real loop would go on to code 7. The swing row holds at
either code. A fit of the swing scale at a second Q would correct the
model; it has not been made.

10.22 Whole-circuit amplitude record
------------------------------------

The first check of the record's deck paused on a stop condition on the
logic's settled flag, which was not in the save list; ngspice printed "no
such node" at each of its 93,405 time points and the log check voided the
run. The flag is now the first saved vector. The deck then ran at 4.8 CPU
seconds a simulated nanosecond at ss_cold, against 1.27 for the tester's
deck at tt: 623 time points a nanosecond against 425, from the corner and
the comparators' regeneration at each clk_ref edge, and 5.7 ms a point
against 3.6 ms, from the detector and comparators' 70 devices. The step
and tolerances stay as the project sets them; rst_n is released at 100 ns,
once the swing has settled at code 5, and the run ends 100 ns after the
loop first finds the swing in its window. The run, with the detector and
comparators as schematics, stepped from code 5 to 2 and settled there at
0.7546 V after 1579 ns and 6283 CPU seconds (runs/amplitude_transistor.md,
which also gives a difference between the flags read and the detector's
levels that was not explained).

10.23 Pushing deck past signoff's time-out
------------------------------------------

In the CI run of commit 2df7e96 the pushing deck at tt, whose four
transients run in one ngspice, had finished three of them when signoff's
30 minutes for one run ran out, and the configuration ended SIGNOFF FAIL
with no figure for pushing_vdd_held. It had taken 762 s at commit a14ec41.
In that run every bench of the configuration started at once on 8 cores,
with a load average near 26, and the deck now also holds the detector. Run
alone at commit 9438e35 it took 19 min 35 s and met its row (20.70 MHz/V
against 40), more than the 762 s that the deck took without the detector
inside the CI run of a14ec41; why the detector slows it was not found. The bench allows 90 minutes
(minutes = 90), and the deck itself was left as it is.

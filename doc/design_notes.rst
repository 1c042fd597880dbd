=====================
lcvco design notes
=====================

Each note gives a design failure met while building lcvco, its cause and the
fix that was taken. The runs that showed them are named where they are kept.

1. Varactor
===========

1.1 C-V centre too high
-----------------------

At L = 0.45 um the small-signal C-V curve of sg13_lv_nmos with its source and
drain on Vtune has its centre at Vtune 0.78 V (tt, 27 C, 1.2 V), so the low
half from 0.37 to 0.6 V held less than half of the high half. The centre
follows the channel length (0.64 V at 0.13 um, 0.80 V at 0.8 um). The
varactor was rebuilt from sections of 0.13 um and 0.16 um. The swing-averaged
halves are now 0.22 and 0.28 pF differential at tt (make varactor,
runs/varactor_cv.md).

1.2 Multi-finger RF card loses Q
--------------------------------

One 212-finger rfmode=1 device of 530 um showed Q = 5.3 at 960 MHz, against
Q = 265 for a single 2.5 um finger, because the kit's RF card does not divide
its gate resistance by ng. Its capacitance per finger also differs with ng
(4.8 fF at one finger, 3.7 fF at four). The varactor is built from 4-finger
units of 10 um repeated with m, which gives Q of about 170, and it is sized
on that unit's curve.

1.3 Slow transients in depletion
--------------------------------

At 1.08 V, -40 C and Vtune 1.0 V the varactor is depleted, and its NQS
channel nodes cut the time step to 1 to 2 ps. A 180 ns frequency run took
15 minutes with eight varactor instances. One instance per section (four in
all) and a 150 ns run started by a 1 mA kick bring the trim transients at
27 C to under a minute. The depleted corner stays the slowest run of the
tune bench, and the tolerances were not loosened for it.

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

2.3 Fixed MIM placeholder
-------------------------

With the placeholder of 1.2 pF the first span run gave 962 MHz at code 0 and
less than 833 MHz at code 31. The fixed MIM was cut to 2 x 0.366 pF from the
AC resonance of the whole tank (the steps bench), which put code 0 at
1054.6 MHz and code 31 at 886.3 MHz at tt.

3. Buffer and divider
=====================

3.1 Self-bias too slow
----------------------

With 250 kohm feedback and 97 fF coupling the buffer's input bias was 57 to
73 mV off at 30 ns, because the ramp couples the input near VDD while the
inverter output is low, so the time constant is the plain R C. The feedback
bar is 100 kohm.

3.2 Start-up assist rectified the swing
---------------------------------------

A long nmos from the inverter output to its input, tried for faster start-up,
rectified the large swing and shifted the bias. CK1 duty fell to 44.6% at tt
and the ss_cold run at 0.3 V stopped toggling. It was removed.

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

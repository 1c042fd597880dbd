==============================
lcvco design review
==============================

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand (headroom, range, start-up,
the search sequence, run time) and reported only the faults that they could
show. Each fault below keeps its failing case, its severity, the fix that the
plan took, and the test or run that covers it now. A case whose part is not
built yet says so.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two uncoupled 5 nH halves put the common-mode resonance near 1.7 GHz.
       Vtune 1.0 V at code 16 lifts it onto 2f, where the varactors'
       even-order charge pulls f by 1 to 3%.
     - high
     - Halves of 2.941 nH coupled with k = 0.7 and 2.513 ohm each
       (models/ind_ct10n.spice), 0.88 nH common-mode at each node.
     - The steps bench prints cm_ratio, the common-mode resonance over 2f at
       codes 0 and 31 and Vtune 0.2 and 1.0 V, held to 1.5 or more by the
       project's row cm_ratio.
   * - R2
     - The sg13_lv threshold with the source at Vtune puts the C-V centre
       near 0.7 V, so the low half (0.37 to 0.6 V) holds too little
       capacitance for tune_low at 1.08 V and -40 C.
     - high
     - Per-half window on the swing-averaged curve, checked first, and
       sections of different length. Short channels (0.13 and 0.16 um)
       moved the centre down.
     - make varactor (records/varactor_cv.tcl) writes runs/varactor_cv.md at
       tt, ss and ff; the tune_low and tune_high rows.
   * - R3
     - An off unit with its nodes biased at VDD sees 1.64 to 1.74 V
       gate-drain at 1.32 V and a 0.75 V swing.
     - high
     - Off nodes biased at VB, about 0.6 VDD, from a shared generator that
       also supplies the complement inverters.
     - The start bench prints stress_v over every lv device of the circuit,
       held to 1.5 V by the project's row stress.
   * - R4
     - Span and coverage pull on the same part of the varactor curve. A 2 fF
       off unit understated the off capacitance, and gear integration at a
       coarse step reads f 0.1 to 0.4% low.
     - high
     - Unit 34.5 fF on and 5 fF off, per-half varactor window, 8 ps maximum
       step checked against half of it.
     - span_high, span_low and step_max at every corner; the step
       convergence run in runs/span_step.md.
   * - R5
     - The model's quadrature state has its only equilibrium at zero and no
       event may kick it, so it never starts.
     - high
     - A continuous s ddt(V(VDD)) term kicks the state on the supply ramp.
     - The model bench starts the model from a bare supply ramp at every
       corner with the corner's parameters and prints start_ns, held to
       100 ns by the project's row model_start.
   * - R6
     - The inductor's Rp falls to 624 ohm at 891 MHz, and the varactor Q was
       judged on the quasi-static card, so the loss budget did not close.
     - medium
     - Varactors with rfmode=1, Rp of at least 570 ohm at the trimmed code
       and 520 ohm at code 31.
     - The pnoise bench prints q_tank at codes 0, 16 and 31; the swing rows.
   * - R7
     - Seven search windows take 43.3 us, past a run stopped at 42 us.
     - medium
     - Counts of c and c+1 kept from the SAR trials, at most 6 windows
       (37 us), runs stopped on done and failed at 45 us.
     - The logic bench (tests/logic/lcvco_trim_tb.sv) with the cases c = 0,
       c = 31, a tie and one count either side of it, no CK4, reset and
       start mid-search and saturation; the trim bench stops on done and
       fails if done is low at 45 us.
   * - R8
     - A bias bar of 272 kohm or less is needed for settling at ss_cold,
       381 kohm or more for 3% loss at ff_hot.
     - medium
     - Three or more series segments; the value set by simulation.
     - settle at ss_cold; q_tank. See the design notes on the bar's own
       capacitance, which sets the loss whatever the length.
   * - R9
     - At the passives-against-transistors crossings the span rows cannot
       hold with a 5-bit bank inside the 0.8% step.
     - medium
     - None within the specification. Those crossings are run and their
       misses listed, and the trim must still bracket 960 MHz there.
     - runs/crossings.md (make crossings, schematic). span_high misses at ff
       with wcs passives (978.4 MHz) and span_low at ss with bcs passives
       (961.1 MHz), and code 31 at ff with wcs passives ran below the
       bench's 833 MHz window. The trim still brackets 960 MHz at 27 C
       and 1.2 V at both crossings (961.0 MHz at code 26 and 960.2 MHz at
       code 7), and every other row is met there.
   * - R10
     - Seven-transient searches put CI at 60 to 90 minutes on 2 cores.
     - low
     - The code is predicted from one AC sweep and confirmed by transient
       at c and c+1.
     - scripts/vco.tcl (vco::trim); CI wall time in the README.
   * - S1
     - The fused code has no path back to the bank. After a power cycle
       with rst_n asserted the bank takes the search register's reset
       value, and at code 0 the PLL cannot lock at 960 MHz. Wiring the
       fuses to B as well puts two drivers on each pin.
     - high
     - The trim logic gets fuse[4:0] and a trim-mode input. B follows the
       search register in trim mode and the fuses otherwise, also while
       reset is asserted.
     - rtl/lcvco_trim.sv; the logic bench's reset-after-fusing case (bank
       equals the fuses through power-up and reset with no clock) and the
       row logic_bench.

2. Review of the first circuit and the layout plan
==================================================

A second review read the plan, the first circuit as built and the kit's
model cards by hand. Its findings were checked against the kit's card, the
sign-off tool's extraction and a start-up waveform at ss_cold, and V1 came
from runs beyond the signed-off corners. The locked limits gained one row,
vb_ringing. No limit was eased.

.. list-table:: Faults found in the first circuit and the layout plan
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The extracted tank misses both span rows. The tool simulates the
       varactor finger by finger with pre_layout=0, which grows its variable
       part 1.35 to 1.40 times, and wiring does not follow the MIM's corner.
     - high
     - The varactor and pair are written in cells/ as the extraction
       simulates them (one finger a device, rfmode=1, pre_layout=0), the
       window refit and the fixed MIM raised to 2 x 0.599 pF.
     - span_high and span_low at every corner on the extracted core, with
       the fixed MIM cut to 2 x 0.479 pF for the drawn wiring and grown to
       2 x 0.496 pF when the varactor's wiring was cut (design notes 5.9
       and 9.10; figures in the README's results table).
   * - L2
     - The extracted varactor is 1,344 NQS devices, far too slow for CI.
     - high
     - Magic's netlist with identical parallel fingers merged by m, each
       keeping its one-finger parameters (scripts/merge_fingers.tcl).
     - runs/varactor_extracted.md (same C and Q to five figures, 2 s against
       6 min 48 s); runs/chgtol_check.md on the extracted core (three runs
       within 0.00003% at 1e-14 and 1e-13 C); every row of
       signoff/lcvco.toml runs on the merged netlist.
   * - L3
     - The VB shunt loop is an uncompensated two-pole loop, 36% ringing at
       ss_cold start-up.
     - medium
     - VB made the dominant pole (4 pF), 25k at VX, 20 uA feed.
     - The vbstep bench and the locked row vb_ringing at every corner, on
       the extracted core since the generator's tracks were shortened
       (design notes 5.13); start-up and code-change recovery in
       runs/vb_loop.md (schematic).
   * - L4
     - A registered fuse path resets to a wrong code or stays unknown.
     - medium
     - fuse[4:0] unregistered into the multiplexer, select through two
       flops reset to 0.
     - The logic bench's reset-after-fusing case and the row logic_reset,
       which counts every output bit seen unknown during and after reset.
   * - L5
     - Capacitance-only extraction cannot fail the bus-resistance budget.
     - low
     - Bus resistance computed by hand from the drawn widths, squares and
       vias.
     - runs/extraction.md, by hand and by a resistor mesh of the drawn
       TopMetal shapes: 0.483 and 0.461 ohm by hand, 0.447 and 0.421 ohm by
       the mesh at the farthest LP and LN units, within the 0.5 ohm budget
       after the bank's headers were widened (design notes 5.5).
   * - V1
     - A frequency transient away from the three corners stopped on the
       pair's operating point.
     - medium
     - Every frequency transient starts on the supply ramp.
     - runs/grid.md, twenty points over five process corners and the supply
       and temperature extremes, every one completed.

3. Review of the built macro
============================

A third review read the landing of commit 85caf6e as a designer reads it
(netlists, bench decks, the merged extraction, the sign-off report) and ran
it beyond the signed-off corners. The findings below concern the benches,
the model and the figures that a PLL designer needs. The power-down
findings (T12 to T17) and those on the drawn macro (T7 and T10) are built
and listed below, with amplitude control (T9).
The finding on temperature tracking (T8) belongs to a part that is not
built yet. No limit was eased.

.. list-table:: Faults found in the built macro
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - One tune point's trim search was kept in the run's folder and read
       by the other points and the start bench, under a key without the
       seed, so a row with samples would take the first sample's code.
     - medium
     - The cache, its lock and their tests are removed. Every bench point
       searches at 27 C and 1.2 V of its process.
     - scripts/vco.tcl (vco::trim) holds no cache. Design notes 7.1.
   * - T2
     - The merged netlist dropped 1,480 couplings under 0.1 fF (43.1 fF)
       while its configuration said that every capacitor was kept.
     - low
     - Each such coupling is folded into a capacitor from each of its
       nodes to VSS, so every node keeps its whole capacitance.
     - tests/test_merge_fingers.tcl; the span bench at tt before and after
       (1037.94 and 1037.35 MHz at code 0, 900.028 and 900.029 MHz at
       code 31, 4 min 50 s each, design notes 7.3).
   * - T3
     - benches/sources.spice set iref and kick after the header, so an
       IREF sweep through signoff sim --at changed nothing.
     - medium
     - The nominal conditions stand alone in benches/conditions.spice, the
       Tcl benches set the header's values again after the harness, and a
       header parameter that no source reads fails.
     - tests/test_vco_harness.tcl; runs/iref.md, the start bench at
       ss_cold and ff_hot with IREF at 90, 100 and 110 uA (swing 0.6247,
       0.6943 and 0.7626 V at ss_cold).
   * - T4
     - The tester run on the whole transistor circuit needs about
       13 CPU-hours and never finished.
     - medium
     - make tester runs the trim logic through d_cosim against the model
       at the five process corners, with the tester's fuse and power
       cycle. The transistor search stays a second target.
     - runs/tester.md, every process passed (largest error -0.175% at ff);
       runs/tester_transistor.md and runs/tester_rate.md for the
       transistor deck.
   * - T5
     - The model's fitted divider current was negative and its buffer
       current ran from 24 to 820 uA, and nothing compared its supply
       current with the transistors'.
     - low
     - Buffer and divider current from the oscillating circuit at codes 0
       and 31, with kdiv at 0 or more.
     - The project's row model_current (5%), at codes 8, 15 and 16 and at
       the VTUNE ends, which the fit does not use.
   * - T6
     - No Kvco or supply pushing for the PLL designer, so a loop filter
       returned to VSS takes 10 mV of supply ripple as 2 MHz.
     - medium
     - The pushing bench, Kvco against VTUNE from the model with the
       transistor points, and the application note that returns the loop
       filter to VDD.
     - The project's row pushing_vdd_held (40 MHz/V at tt); datasheet
       section 9.
   * - T7
     - An LVS of the macro fails while cells/lcvco.spice holds wire loads,
       and a row on Magic's flat macro netlist (2,320 one-finger varactor
       devices) would take about an hour a 100 ns transient.
     - high
     - cells/lcvco.spice holds the four blocks and the drawn decoupling
       only. The benches' own top (benches/loaded.spice) adds the top
       tracks from the macro's extraction (runs/macro_extraction.md). The
       macro's configuration simulates its merged extraction in an AC
       bench.
     - signoff/lcvco_macro.toml: DRC, LVS, the LEF check, the committed
       LEF held equal to the built one, and the project's row
       macro_tank_shift (1 MHz), the AC resonance at codes 0 and 31 of
       the assembled macro against the leaves with the top tracks.
   * - T9
     - With the inductor's series resistance given copper's +0.39%/K
       (Q about 16 at -40 C and 9 at 105 C), the swing settled at
       0.931 V at ss_cold, past 0.9 V, and at 0.462 V at ff_hot.
     - high
     - A tail code on A2..A0 (1.1 to 1.8 mA in 0.1 mA steps, 1.6 mA at
       the reset code 5) through drawn gate switches, a peak detector
       against a replica, two clocked comparators, and a loop in the trim
       logic that steps the code freely until the swing enters its window
       and then on update pulses only. The detector and comparators are
       placed in the macro, with the pins CLK, AHI and ALO.
     - The amplitude bench of signoff/lcvco.toml and its rows
       amp_swing_q9 and amp_swing_q16 (0.5 to 0.8 V at every corner) and
       amp_stress, on the extracted blocks at the code that the model with
       the logic chooses; signoff/lcvco_tailsw.toml,
       signoff/lcvco_pkdet.toml and signoff/lcvco_cmp.toml for the new
       blocks; the logic bench's amplitude cases and the planted fault
       amp_step_inverted; the model's temperature ramp
       (runs/amplitude_ramp.md) and one whole transistor run with the
       logic at ss_cold and Q 16 (runs/amplitude_transistor.md).
   * - T10
     - With VDD and VSS only at the bottom edge, the center tap's
       common-mode current returns through 0.2 to 0.3 nH of loop, and
       0.175 nH takes cm_ratio at ff_hot from 1.77 to 1.5.
     - medium
     - VDD and VSS also leave on TopMetal2 at the top edge beside LP and
       LN, over 10.3 pF of MIM decoupling at the core's top edge. The
       datasheet allows at most 0.1 nH from the center tap to those pins.
     - The steps bench puts 0.1 nH in series with the center tap, and the
       project's row cm_ratio (1.5) holds with it (1.606 at ff_hot in the
       CI run of commit a14ec41).
   * - T11
     - Repeating the search at every point adds 50 to 60 CPU-minutes and
       takes CI past 30 minutes on 8 cores.
     - high
     - The prediction runs by halves on the core and buffer, the
       confirming and coverage transients run without the dividers, the
       start and power runs are cut to their figures, and the model and
       modelfit benches are one.
     - Design notes 7.2, 7.5 and 7.11; CI time in the README.
   * - T12
     - With IREF at 0 and the tank still, the whole circuit drew 124 uA at
       tt and 416 uA at ff_hot, mostly the buffer's self-biased inverters
       and the VB generator's branches.
     - high
     - An input EN on the core, the buffer, the dividers and the top, with
       every branch static in sleep (datasheet section 10).
     - The project's rows shutdown_current (1 uA at tt) and
       shutdown_current_corners (printed at every corner), from the
       power-down bench.
   * - T13
     - Both buffer inputs clamped to one rail make the weak latch fight
       stage 2 (about 0.3 mA), and a clamp applied while the tank rings
       can push an input past a rail.
     - high
     - The feedback is opened at the stage-1 outputs, INP is clamped to VSS
       and INN to VDD (the latch's own state) at once through clamps under
       300 ohm at ss_cold, with matching off dummies on each input.
     - The shutdown rows and the project's row powerdown_stress (1.5 V)
       through both edges of EN; the planted fault
       buffer_feedback_closed_asleep, caught by shutdown_current.
   * - T14
     - The IREF pin is the tail's gate line, so a pull-down there sinks the
       whole reference.
     - high
     - The integrator gates the reference, off in sleep and back 50 ns
       before EN rises. The pin's clamp holds 120 uA under 25 mV at
       ss_cold if the reference is left on.
     - The shutdown rows count the IREF pin's current (the bench's
       reference source draws from VDD); datasheet sections 2 and 10.
   * - T15
     - VB floats down in sleep and the bare 24 kohm feed takes about 200 ns
       to restore it at code 0.
     - high
     - VB and every bank bias line are held at VSS in sleep, and two PMOS
       in series (about 1 kohm fully on) help the feed after EN rises,
       fading out with an RC of about 64 ns from EN (design notes 8.4).
     - The project's row start_from_en (200 ns), from a sleep with VB at
       VSS at code 0, whose off units load VB most.
   * - T16
     - With CK1 parked low the first divider's D floats and leaves CK2 and
       CK4 undefined.
     - medium
     - A minimum PMOS per divider on EN pulls D to VDD, so CK2 and CK4
       park low.
     - The project's row ck4_asleep (0.05 V), and the shutdown figure
       taken from the settled sleep.
   * - T17
     - Nothing starts the oscillator when EN rises, the model's state
       underflows in a long sleep, and a trim window that resumes after a
       sleep loses counts.
     - medium
     - The bench's kick fires on EN's rising edge, the model has a kick
       from EN and a floor on its state, and the trim logic begins a slept
       window again.
     - The project's rows start_from_en_small_kick (the kick 100 times
       smaller at tt) and model_start_en (after a 5 us sleep); the logic
       bench's four EN cases.
   * - T18
     - The model is held at VTUNE 0.6 V only, and at ss_cold code 13 it
       read 0.62% high at VTUNE 0.2 V.
     - medium
     - The large-signal correction is a capacitance added to the tank in
       place of a frequency scale, the tank loss follows the varactor's
       capacitance, and the swing and the varactor's average over it are
       solved together. The model bench compares the model at code 16,
       VTUNE 0.2 and 1.0 V.
     - The project's row model_vtune (0.4%), 0.1248, 0.3055 and 0.3643% at
       tt, ss_cold and ff_hot (model bench at each corner, design notes
       7.8).
   * - T19
     - Span ran at three corners only. Code 0 reads 1003.4 MHz at ss,
       1.32 V, and code 31 936.7 MHz at ff, 1.08 V.
     - medium
     - None inside the 0.8% step, after three attempts.
     - Both rows at every extreme, runs/span_attempts.md.

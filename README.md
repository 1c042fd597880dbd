# lcvco

lcvco is a 960 MHz LC VCO hard macro for a microcontroller's system PLL, in
IHP SG13G2 with the 1.2 V sg13_lv devices. The PLL divides it to 48 MHz for
USB and the CPU clock. An NMOS cross-coupled pair with an NMOS mirror tail
drives a tank made of an off-core 10 nH center-tapped inductor, a fixed MIM
capacitor, a 5-bit switched MIM bank and inversion-mode MOS varactors on
VTUNE. A squaring buffer turns the tank swing into a CMOS clock, and two TSPC
stages divide it by 4. Its main figure is coverage: after a bank trim at
27 C and 1.2 V, the varactor alone holds 960 MHz over process, 1.08 to 1.32 V
and -40 to 105 C.

The bank is built from 31 identical unit cells (two 69 fF MIMs around one
NMOS switch), bit k being 2^k of them, so on and off parasitics scale exactly
with the code. An off unit's switch nodes are biased at a shared mid-rail VB
of about 0.6 VDD, which keeps the junctions reverse-biased and the switch
oxide near 1.1 V under the swing.

```
          VDD (center tap)
     +-----[ ind_ct10n, off core ]-----+
     |                                 |
 LP -+--+---------+---------+----------+- LN ---> sqbuf --> CK1 --> div2 --> CK2 --> div2 --> CK4
        |         |         |          |          960 MHz            480 MHz           240 MHz
      pair      var      bank+fixed
        |         |         |
      tail     VTUNE     B[4:0]
        |
      IREF (100 uA reference)
```

## 1. Results

RESULTS_TABLE

## 2. Use

Two commands serve.

| Command | Does |
|---|---|
| `make` | the main job at typical: the whole circuit from a supply ramp (trimmed code, frequency, swing, divide ratio) and its power |
| `make test` | builds everything, runs the unit tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make varactor` writes the swing-averaged varactor C-V at each process corner
into runs/varactor_cv.md.

The sign-off command `signoff` is a required tool. It runs the benches at the
corners of the specification and holds each figure to its limit. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list, signoff/pending, which `make test`
prints. ngspice 45, Tcl 8.6 and the IHP SG13G2 kit under PDK_ROOT are needed
as well. `.ci/run` installs the Debian packages it uses and calls `make test`.

## 3. Blocks

Each block is one SPICE subcircuit in its own file.

| Block | File | Ports |
|---|---|---|
| Pair and tail | cells/lcvco_pair.spice | LP LN IREF VSS |
| Varactors | cells/lcvco_var.spice | LP LN VTUNE VSS |
| Bank | cells/lcvco_bank.spice | LP LN B0 B1 B2 B3 B4 VDD VSS |
| Core | cells/lcvco_core.spice | LP LN VTUNE IREF B0 B1 B2 B3 B4 VDD VSS |
| Squaring buffer | cells/sqbuf.spice | LP LN CK1 VDD VSS |
| Divider | cells/tspc_div2.spice | CK Q VDD VSS |
| Top | cells/lcvco.spice | VDD VSS IREF VTUNE B0 B1 B2 B3 B4 LP LN CK4 |
| Inductor model | models/ind_ct10n.spice | LP LN CT |

## 4. Benches

The benches are plain ngspice decks where one run serves, and Tcl command
benches where a trim search is needed. All share benches/harness.spice, which
ramps or holds the supply through 1 ohm, feeds IREF, VTUNE (1 kohm with
10 pF) and the code bits (1 kohm), loads CK4 with an sg13g2_inv_1 and gives
the 10 uA, 1 ns start-up kick through 1 kohm.

| Bench | File | Prints |
|---|---|---|
| tune | scripts/tune.tcl | code, low_pct, high_pct |
| span | benches/span.sp | f_code0_mhz, f_code31_mhz |
| steps | benches/steps.sp | step_max_pct, step_min_pct, cm_ratio |
| start, start_schematic | scripts/start.tcl | swing_v, settle_ns, ratio, out_swing_pct, stress_v |
| power | benches/power.sp | p_mw |
| pnoise | benches/pnoise.sp | q_tank0, q_tank16, q_tank31, pn_1mhz_dbc (an estimate) |

The trimmed code is found as the trim logic finds it, at 27 C and 1.2 V of
the corner's process: one AC resonance sweep over all 32 codes predicts it,
and transients confirm the bracketing pair, keeping the nearer. Frequency is
taken from interpolated zero crossings of LP-LN over 100 cycles with an 8 ps
maximum step. The waveform measures are in scripts/measure.tcl, with their
tests in tests/.

## 5. Open items

What is not built or not met is listed in signoff/pending, each with its
reason. The Verilog-A model, the trim logic, its flow and the layout are not
built yet, so the rows that judge them stand there, and every figure above
comes from the schematic netlists with estimated wire loads.

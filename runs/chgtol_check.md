# Step control on charge: chgtol 1e-14 against 1e-13

Frequency of three transients of the tune bench, each run twice with the same
deck, once with ngspice's default chgtol of 1e-14 C and once with 1e-13 C.
The decks were those that `signoff run signoff/lcvco.toml` wrote on
2026-12-23 (schematic netlists, 69 fF bank units); the frequency is from
scripts/measure.tcl over 100 cycles from 30 ns.

| Run | Corner, supply, temperature, VTUNE | f at 1e-14 (MHz) | f at 1e-13 (MHz) | Difference |
|---|---|---|---|---|
| trim, code 15 | tt, 1.2 V, 27 C, 0.6 V | 962.42404 | 962.39890 | -0.0026% |
| tune_low, code 14 | ss, 1.08 V, -40 C, 0.2 V | 911.32809 | 911.32441 | -0.0004% |
| tune_high, code 15 | tt, 1.32 V, 105 C, 1.0 V | 1019.74534 | 1019.72801 | -0.0017% |

The three runs took 50 to 75 s with either setting, because the 8 ps maximum
step limits them. With the varactor depleted (ss, 1.08 V, -40 C, VTUNE 1.0 V)
a 20 ns slice took 157 s at 1e-14 and 17 s at 1e-13; the whole 150 ns run at
1e-14 had not finished after 30 minutes.

## On the extracted core

The same three kinds of run were repeated on the extracted core, with the
decks that `signoff run signoff/lcvco.toml` wrote on 2026-12-23 from the
sources of commit 7ab81fe (merged netlist of the drawn core, the buffer and
dividers as schematics). Each deck was run once as written (1e-13 C) and
once with chgtol set to 1e-14 C, by ngspice 45 with one thread, and the
frequency taken as the bench takes it, over 100 cycles from 120 ns.

| Run | Corner, supply, temperature, VTUNE | f at 1e-14 (MHz) | f at 1e-13 (MHz) | Difference | Time at 1e-14 / 1e-13 |
|---|---|---|---|---|---|
| trim, code 16 | tt, 1.2 V, 27 C, 0.6 V | 960.50947 | 960.50918 | -0.00003% | 145 s / 144 s |
| tune_low, code 13 | ss, 1.08 V, -40 C, 0.2 V | 913.28044 | 913.28033 | -0.00001% | 131 s / 134 s |
| tune_high, code 16 | tt, 1.32 V, 105 C, 1.0 V | 1007.25441 | 1007.25448 | +0.00001% | 173 s / 137 s |

Six runs shared the machine's eight cores with other work, so the times are
a guide only. The depleted run (ss, 1.08 V, -40 C, VTUNE 1.0 V) was not
repeated at 1e-14 on the extracted core.

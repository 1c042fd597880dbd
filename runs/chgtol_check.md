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

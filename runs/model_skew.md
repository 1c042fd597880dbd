# Model and trim away from the CI corners

Written by hand from the run folders named below.

## Model at the skewed process corners

The model bench was run once at the kit's skewed process corners sf and fs
(1.2 V, 27 C), which CI does not visit, through `signoff sim
records/records.toml model --corner C` on the extracted core, at commit
7fc45c9 on 2026-12-24 (the model with the large-signal capacitance clarge
and the swing solved together with the varactor's average, design notes
7.8). It compared the model with the transistors at VTUNE 0.6 V as
follows.

| Corner | Code | Transistors (MHz) | Model (MHz) | Difference |
|---|---|---|---|---|
| sf | 0 | 1045.551 | 1045.524 | -0.0026% |
| sf | 15 | 970.391 | 970.195 | -0.0202% |
| sf | 16 | 965.977 | 966.088 | +0.0114% |
| sf | 31 | 906.189 | 905.557 | -0.0697% |
| fs | 0 | 1028.351 | 1028.281 | -0.0068% |
| fs | 15 | 955.639 | 955.486 | -0.0160% |
| fs | 16 | 951.357 | 951.512 | +0.0163% |
| fs | 31 | 893.302 | 892.835 | -0.0523% |

At the ends of the tuning range, code 16:

| Corner | VTUNE (V) | Transistors (MHz) | Model (MHz) | Difference |
|---|---|---|---|---|
| sf | 0.2 | 915.835 | 916.157 | +0.0351% |
| sf | 1.0 | 1021.855 | 1021.190 | -0.0651% |
| fs | 0.2 | 908.375 | 907.974 | -0.0442% |
| fs | 1.0 | 1014.419 | 1012.479 | -0.1912% |

The model's supply current was within 0.373% (sf) and 0.387% (fs) of the
whole transistor circuit at the runs that the current fit does not use,
the largest bank weight error was 0.0395 and 0.039 LSB, clarge was -14.24
and -9.054 fF, and the model started from a bare supply ramp in 17.58 ns
at sf and 19.77 ns at fs.

## Supply crossings

The model bench was also run at the same commit through `signoff sim
signoff/lcvco.toml model --corner C --at vdd=V` at two points that CI does
not visit: ss at 1.32 V and -40 C, and ff at 1.08 V and 105 C, each with
the parameters fitted at its own point.

| Point | Code 0 | Code 15 | Code 16 | Code 31 | VTUNE 0.2 V | VTUNE 1.0 V | Supply current | Start (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | -0.0392% | +0.0057% | +0.0405% | +0.0052% | -0.0420% | -0.2423% | 0.506% | 18.16 |
| ff, 1.08 V, 105 C | +0.0180% | -0.0379% | -0.0068% | -0.1174% | +0.0132% | -0.0610% | 0.140% | 21.13 |

The transistors ran at 1008.386, 931.015, 926.503 and 865.870 MHz (codes
0, 15, 16, 31) and 892.053 and 989.401 MHz (VTUNE 0.2 and 1.0 V) at the ss
point, and 1063.166, 993.566, 989.441, 933.054, 933.793 and 1048.245 MHz
at the ff point.

## Trim at the skewed corners, earlier model

The trim bench (`signoff sim records/records.toml trim --corner C`) ran
the model with the trim logic through d_cosim at 27 C and 1.2 V at sf and
fs at commit 75c0bb9 on 2026-12-23, with the earlier model whose
large-signal correction was a frequency scale (fscale 1.0029 and 1.0018).
Both searches ended at 31.44 us with done high and miss low. These runs
were not repeated with the current model; runs/tester.md holds the trim
logic against the current model at all five process corners.

| Corner | Code | Model f at the code (MHz) | Error |
|---|---|---|---|
| sf | 17 | 962.10 | +0.219% |
| fs | 14 | 960.23 | +0.024% |

The transistors were not run at the logic's code at these corners.

# Model and trim away from the CI corners

The model and trim benches were run once at the kit's skewed process
corners sf and fs (1.2 V, 27 C), which CI does not visit, through
`signoff sim records/records.toml model --corner C` and `... trim --corner C`
on the extracted core, on 2026-12-23. The sf model run and both trim runs
were made at commit 75c0bb9. The first fs model run stopped on a varactor
fit with two cancelling steps (design notes 6.8); the fs model run below was
made after that fix, with the fit as committed after 75c0bb9.

The model bench compared the model with the transistors at VTUNE 0.6 V as
follows.

| Corner | Code | Transistors (MHz) | Model (MHz) | Difference |
|---|---|---|---|---|
| sf | 0 | 1046.139 | 1045.860 | -0.027% |
| sf | 15 | 970.623 | 970.603 | -0.002% |
| sf | 16 | 966.222 | 966.527 | +0.032% |
| sf | 31 | 906.189 | 906.033 | -0.017% |
| fs | 0 | 1028.938 | 1028.696 | -0.024% |
| fs | 15 | 955.868 | 955.835 | -0.004% |
| fs | 16 | 951.600 | 951.888 | +0.030% |
| fs | 31 | 893.303 | 893.159 | -0.016% |

The model started from a bare supply ramp in 18.6 ns at sf and 19.8 ns at
fs, with fscale 1.0029 and 1.0018.

The trim bench ran the model with the trim logic through d_cosim at 27 C and
1.2 V. Both searches ended at 31.44 us with done high and miss low.

| Corner | Code | Model f at the code (MHz) | Error |
|---|---|---|---|
| sf | 17 | 962.10 | +0.219% |
| fs | 14 | 960.23 | +0.024% |

The transistors were not run at the logic's code at these corners.

## Interior point and supply crossings

The model bench was also run through `signoff sim signoff/lcvco.toml model
--corner C --at ...` at three points that CI does not visit: tt at 1.14 V
and 70 C (at commit bbceed4), ss at 1.32 V and -40 C, and ff at 1.08 V and
105 C. The first ss run stopped at code 31, whose tank near 865 MHz left 99
whole cycles in the frequency window (design notes 6.9); the ss figures
below come from the rerun with the longer window, and the ff figures from
the run before that change, whose window held all four codes.

| Point | Code 0 | Code 15 | Code 16 | Code 31 | Start (ns) |
|---|---|---|---|---|---|
| tt, 1.14 V, 70 C | -0.015% | -0.011% | +0.022% | -0.041% | 20.7 |
| ss, 1.32 V, -40 C | -0.064% | +0.024% | +0.061% | +0.057% | 19.2 |
| ff, 1.08 V, 105 C | +0.005% | -0.028% | +0.004% | -0.089% | 21.1 |

The transistors ran at 1048.4, 972.9, 968.5 and 908.4 MHz at the tt point,
1009.0, 931.2, 926.7 and 865.9 MHz at the ss point and 1063.8, 993.8, 989.7
and 933.1 MHz at the ff point.

# Bank steps under mismatch at ss_cold

The steps bench with 30 fixed-seed mismatch samples at ss_cold (ss, wcs
passives, 1.08 V, -40 C), where the largest step lives, on the schematic
netlists (one-finger varactor and pair, the VB loop of runs/vb_loop.md).
Run on 2026-12-23 at commit 50424c5 with
`signoff sim signoff/lcvco.toml steps --corner ss_cold`.

The following table gives the worst of each figure against its limit.

| Figure | Nominal | Worst of 30 samples | Limit |
|---|---|---|---|
| Largest step (%) | 0.7136 | 0.7167 (sample 7) | <= 0.8 |
| Smallest step (%) | 0.4993 | 0.4978 (sample 16) | >= 0 |
| cm_ratio | 1.976 | - | >= 1.5 |

The 30 samples spread the largest step from 0.7100% to 0.7167%.

## On the extracted bank

The same command was run on the extracted core (merged netlist of the drawn
core with the 10 um bank headers and the generator tracks of design notes
5.5 and 5.13, the fixed MIM of 2 x 0.479 pF) on 2026-12-23, at the sources
that follow commit 7ab81fe. The largest step is lower than the schematic's
0.7136%, and its cause was not analysed.

| Figure | Nominal | Worst of 30 samples | Limit |
|---|---|---|---|
| Largest step (%) | 0.6512 | 0.6529 (sample 25) | <= 0.8 |
| Smallest step (%) | 0.4600 | 0.4572 (sample 12) | >= 0 |
| cm_ratio | 1.849 | - | >= 1.5 |

The 30 samples spread the largest step from 0.6473% to 0.6529%.

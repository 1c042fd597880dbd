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

The 30 samples spread the largest step from 0.7100% to 0.7167%. The same run
on the extracted bank is not made yet, because the drawn core does not match
the refit cells.

# Bank off-bias loop: step response, start-up and code change

Schematic netlists (cells/ at the commit that adds this file, varactor still
in its four-finger form), run on 2026-12-23 with
`signoff sim signoff/lcvco.toml vbstep --corner C` and
`signoff sim records/records.toml vb_settle --corner C`.

## 1. Step response (vbstep)

The tank rests at its operating point with the tail off, and the supply steps
by 20 mV with a 100 ps edge. Ringing is the largest excursion of VB past its
settled value over the first excursion, at codes 0 and 31.

The following table gives the loops that were tried, as the worst of codes 0
and 31 at each corner.

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| First circuit: 1 pF on VB, 200k at VX, 96k feed | 129.5% (code 31) | - | - |
| 1 pF from VX to VSS | 47.2% | 22.0% | 32.9% |
| 2 pF from VX to VSS | 21.8% | 4.3% | 49.2% |
| 4 pF from VX to VSS | 29.1% (code 0, settled value from the operating point) | - | 27.3% |
| 0.2 to 1 pF from VX to VB | 193 to 252% | 166 to 212% | 214 to 283% |
| 3 pF on VB, 50k at VX, 96k feed | 0% | 0% | 0% |
| 4 pF on VB, 25k at VX, 24k feed (as built) | 7.1% | 0.05% | 5.8% |

As built, the crossings gave 0% at ss, 1.32 V, -40 C and at ff, 1.08 V,
105 C (`--at vdd=1.32 --at temp=-40` and `--at vdd=1.08 --at temp=105`, on
the 3 pF, 50k, 96k loop). The settled VB is 0.756 V at tt, 0.716 V at
ss_cold and 0.776 V at ff_hot (0.63, 0.66 and 0.59 VDD).

## 2. Start-up and code change (vb_settle)

The tank starts from the supply ramp at code 0 with no initial conditions.
In a second run at code 16 bit 4 turns off at 500 ns, so 16 units draw their
nodes' charge from VB. Settling is the last time VB lies outside 1% of its
final mean.

The following table gives the loop as built.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VB peak on the ramp (V) | 0.808 | 0.753 | 0.830 |
| Lowest VB after the peak (V) | 0.745 | 0.704 | 0.768 |
| Settled within 1%, from the ramp (ns) | 61 | 131 | 46 |
| Lowest VB after bit 4 turns off (V) | 0.579 | 0.586 | 0.589 |
| Settled within 1%, from the code change (ns) | 156 | 334 | 76 |

A trim window gives the bank 16 reference cycles (667 ns) after each code
change. With the 96k feed the recovery took 439 ns at tt and had not
finished 500 ns after the change at ss_cold, which is why the feed is 24k.

# lcvco_bank, AC and bias results

These figures were measured on the first cut of the bank: 69 fF unit MIMs,
four 50 kohm bars a side and a 2 x 0.6 pF fixed MIM. The bank now has 64 fF
units, three 66.7 kohm bars a side and a 2 x 0.376 pF fixed MIM, and was not
run through benches/bank_ac.sp again. Its steps in the whole tank come from
the steps bench (README, section 1).

## 1. Design

The bank (cells/lcvco_bank.spice) contains 31 identical units on LP and LN, with bit k made of 2^k units. Each unit is two 69 fF MIMs (w = l = 6.73 um) around an sg13_lv_nmos switch (16 um / 0.13 um, 4 fingers). When a bit is off, its switch nodes are held at VB through 200 kohm of rhigh on each side, in four 50 kohm bars. A complement inverter per bit, supplied from VB, sets the bit's bias line to 0 V (on) or VB (off). VB comes from a replica pmos follower with an nmos shunt, fed from a 96 kohm pull-up, and a 0.6 pF / 0.4 pF MIM pair keeps VB near 0.6 VDD during a supply ramp. A fixed 2 x 0.6 pF anti-parallel MIM is a placeholder until code 16 is trimmed to 960 MHz.

The bias resistance is 200 kohm a side instead of the planned 400 kohm. At 960 MHz the bar capacitance of rhigh (about 0.1 fF/um) shunts a long bar, so the parallel resistance seen from a switch node stays between 110 and 120 kohm for any total above 150 kohm, and 400 kohm only doubled the settling time.

## 2. Method

Every figure comes from benches/bank_ac.sp, run with ngspice 45 and the kit .spiceinit (one thread). Corners were set by editing the three .lib lines, .temp and the vdd parameter in a copy of the bench. Capacitance is Im(Y)/omega of the differential admittance at 960 MHz with LP and LN at DC VDD. Frequencies use a fixed rest of tank, 2.749 pF less the bank at code 16, with 10 nH. Settling runs from a 0 to VDD ramp of 20 ns at code 0 with no initial conditions and counts to the last time a node is outside 2% of the final VB. The stress run is always at 1.32 V with a 0.9 V peak differential sine at 960 MHz on LP and LN about VDD, at the process and temperature of the corner.

## 3. Results at the three corners

The following table gives the results at the specified corners.

| Figure                                   | tt      | ss_cold | ff_hot  | Limit       |
|------------------------------------------|---------|---------|---------|-------------|
| Unit on, differential (fF)               | 34.51   | 37.89   | 31.12   |             |
| Unit off, differential (fF)              | 4.98    | 5.01    | 4.95    | about 5     |
| LSB, (C31 - C0)/31 (fF)                  | 29.53   | 32.88   | 26.16   | about 29.5  |
| Bank at code 0 (pF)                      | 1.326   | 1.475   | 1.235   |             |
| Bank at code 31 (pF)                     | 2.270   | 2.494   | 2.046   |             |
| f at code 0 (MHz)                        | 1054.8  | 1067.5  | 1042.6  |             |
| f at code 31 (MHz)                       | 890.8   | 883.9   | 898.0   |             |
| Largest step (%)                         | 0.642   | 0.731   | 0.557   | <= 0.8      |
| Smallest step (%)                        | 0.463   | 0.508   | 0.417   | > 0         |
| Unit Q on, 891 MHz                       | 131     | 103     | 136     |             |
| Bank Q at code 31, 891 MHz               | 271     | 214     | 282     | >= 40       |
| Bank parallel R at code 0 (kohm)         | 10.0    | 11.6    | 8.25    | >= 21.7     |
| VB (V)                                   | 0.722   | 0.694   | 0.731   |             |
| VB / VDD                                 | 0.602   | 0.643   | 0.554   | about 0.6   |
| Bank supply current (uA)                 | 7.98    | 4.55    | 15.3    | <= 10 at tt |
| VB settling, 2% (ns)                     | 29.2    | 35.0    | 31.2    | <= 50       |
| Bit 4 switch node settling, 2% (ns)      | 74.1    | 102.1   | 54.3    | about 100   |
| Bit 0 switch node settling, 2% (ns)      | 73.9    | 102.5   | 54.0    | about 100   |

## 4. Device stress

The following table gives the peak terminal voltages at 1.32 V. The ss_cold column is ss at 1.32 V and -40 C with wcs passives.

| Figure (V)                               | tt      | ss_cold | ff_hot  | Limit       |
|------------------------------------------|---------|---------|---------|-------------|
| Switch gate to node, code 0              | 1.168   | 1.204   | 1.113   | <= 1.5      |
| Switch drain to source, code 0           | 0.778   | 0.787   | 0.767   | <= 1.5      |
| Lowest switch node, code 0               | 0.390   | 0.415   | 0.347   | > 0         |
| Switch gate to node, code 31             | 1.323   | 1.323   | 1.323   | <= 1.5      |
| Switch drain to source, code 31          | 0.007   | 0.007   | 0.007   | <= 1.5      |
| Inverters and VB generator, any pair     | 1.320   | 1.320   | 1.320   | <= 1.5      |

## 5. Crossed corners

The following table gives the crossings, each run once with the same bench.

| Figure                          | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C | ss, bcs, 27 C | ff, wcs, 27 C |
|---------------------------------|-------------------|-------------------|---------------|---------------|
| Largest step (%)                | 0.734             | 0.555             | 0.556         | 0.733         |
| Smallest step (%)               | 0.509             | 0.416             | 0.417         | 0.509         |
| Bank Q at code 31               | 303               | 230               | 289           | 247           |
| Bank parallel R, code 0 (kohm)  | 11.5              | 8.30              | 9.10          | 10.7          |
| VB / VDD                        | 0.614             | 0.572             | 0.627         | 0.580         |
| Bank supply current (uA)        | 5.91              | 12.1              | 10.1          | 6.66          |
| VB settling (ns)                | 30.1              | 38.2              | 27.5          | 31.1          |
| Switch node settling (ns)       | 98.8              | 58.3              | 55.3          | 96.7          |

## 6. Open items

The bias network loss is not met. The bank parallel resistance at code 0 is 8.25 kohm at ff_hot against 21.7 kohm (30 times the 724 ohm tank), and almost all of it is the rhigh bars, because a single off unit alone measures 258 to 366 kohm. With four bars a side the model is optimistic by about 8%, because eight bars give 292 kohm per unit at tt against 315 kohm. No length of rhigh fixes this, so either the tank budget must carry about 8 kohm in parallel at code 0 (tank Rp 724 ohm falls to about 665 ohm) or the bias element must change to one with far less capacitance per ohm.

The largest step at ss_cold is 0.731%, which leaves 0.07 points of margin for mismatch. A 66 fF unit MIM should bring it to about 0.70% and keep f at code 31 near 901 MHz at ff_hot, but this was estimated and not simulated.

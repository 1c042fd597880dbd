# Core extraction against its budgets

The drawn core (layout/lcvco_core.tcl with the bank of layout/lcvco_bank.tcl,
at the commit that adds this record) was built and extracted with `make
layout` on 2026-12-23, which writes Magic's flat netlist through `signoff
extract` and the merged netlist through scripts/merge_fingers.tcl.
`signoff run signoff/lcvco_core.toml` on the same build gave zero DRC
errors, an LVS match of 309 devices and 11 ports, and an area of
196.14 x 185.17 um (36,319 um2). Extraction is capacitance only. The
schematic figures come from cells/ as they stand at that commit, with the
varactor in four-finger form. cells/ has since been refit (one-finger
varactor and pair, 2 x 0.599 pF fixed MIM, four VB MIMs), and the drawn core
does not match it yet.

## 1. Device counts

The netlists hold the devices below.

| Netlist | nmos | pmos | rhigh | cap_cmim | Capacitors |
|---|---|---|---|---|---|
| Magic's, as the tool simulates it | 1541 one-finger | 7 | 197 | 108 | 3243 |
| merged (build/extracted/lcvco_core_merged.spice) | 48 | 7 | 197 | 108 | 3243 |

The varactor takes 1344 of the one-finger nmos, the pair 20 and 2 dummies,
the tail 34 and 4 dummies, the bank switches 128 and the bank's bias and
shunt devices the rest. The merge joins them into one instance with m for
each set of identical parallel fingers, so the varactor becomes four
instances and each bank switch one.

## 2. Capacitance across LP and LN

The budget allows 0.2 pF of non-MIM capacitance across LP and LN,
differential. Magic's coupling capacitors on the tank nodes are listed
below (fF).

| Item | LP | LN |
|---|---|---|
| to VSS | 172.1 | 144.1 |
| to VTUNE | 106.9 | 106.9 |
| to the tail node | 6.8 | 11.9 |
| to every other net | 33.9 | 37.1 |
| LP to LN | 53.1 | 53.1 |

By hand this is 53.1 + 319.7 x 300.0 / (319.7 + 300.0) = 207.9 fF
differential. The core AC bench (benches/core_ac.sp) gives the same from a
simulation: the tank capacitance at code 16 and VTUNE 0.6 V, with and
without the capacitors that touch LP or LN, differs by the amounts below
(`signoff sim signoff/lcvco_core.toml core_ac --corner C`, and the same on a
copy of the merged netlist without those capacitors).

| Corner | Extracted (pF) | Without LP/LN wiring (pF) | Wiring (pF) | Schematic (pF) |
|---|---|---|---|---|
| tt | 2.9204 | 2.7103 | 0.210 | 2.7641 |
| ss_cold | 2.4478 | 2.2377 | 0.210 | 2.4276 |
| ff_hot | 2.9933 | 2.7830 | 0.210 | 2.8021 |

The wiring across LP and LN is therefore 0.210 pF differential, 0.010 pF
over the budget when it is counted whole. The schematic's estimated loads
(100 fF from each node to VSS in cells/lcvco.spice, 0.05 pF differential)
stand for the same wiring and must leave when the core is drawn, so the
capacitance added beyond the schematic with its estimates is 0.188 pF.
The varactor section alone carries 0.101 pF of it (105.5 fF to VTUNE and
96.0 fF to VSS a side, extracted alone), the VTUNE part between its gates
and the source and drain metal of its own fingers. The bank carries most of
the direct LP to LN coupling, which was 8.6 fF on an earlier drawing of the
core without the bank.

LP carries 28 fF more to VSS than LN, and the bench reads 35 to 37 fF of
imbalance over the three corners, against 11 to 13 fF for the schematic,
whose even-finger bank switches put different junctions on their two nodes.
The core's own part (varactor, pair, tail and buses) read 3.2 fF on the
earlier drawing without the bank, so the rest comes from the bank's LP and
LN straps.

## 3. Off-unit switch nodes

The budget allows 1 fF of added capacitance on each switch node of a unit.
Magic finds 7.04 to 7.68 fF on each of the 62 switch nodes of the 31 units
(mean 7.35 fF), made up of about 3.2 fF to the other node of the same unit,
2.1 fF to VSS, 0.6 to 0.75 fF to the unit's own tank node, 0.4 fF to the
neighbouring bias bar and 0.3 fF to its bit line. Every node is over the
budget about sevenfold, so the off capacitance of each unit is higher than
the schematic's.

## 4. LP and LN bus resistance

Capacitance-only extraction has no wire resistance, so the path from the
core's TopMetal2 pin to a unit was summed by hand from the drawn widths,
squares and cut counts, with the typical values of the kit's Magic
extraction rules (TopMetal2 11 mohm/sq, TopMetal1 18 mohm/sq, TopVia2
1.1 ohm a cut). The budget is 0.5 ohm a side.

| Segment | Drawn | Squares or cuts | LP (ohm) |
|---|---|---|---|
| core bus, pin to the bank jog | TopMetal2 6 um wide, 43.3 um | 7.2 sq | 0.079 |
| jog to the bank's port | TopMetal2 3 um wide, 7.1 um, and 1 um at 12 um | 2.5 sq | 0.028 |
| bank port to its header | TopMetal2 12 um wide, 10.9 um | 0.9 sq | 0.010 |
| header to column 0 | TopMetal2 6 um wide, 68.3 um | 11.4 sq | 0.125 |
| column 0 strap to the bottom row | TopMetal2 6.08 um wide, 71.7 um | 11.8 sq | 0.130 |
| TopVia2 onto the unit's plate | 4 cuts | | 0.275 |
| farthest unit, column 0, bottom row | | | 0.65 |

The LP straps of the inner columns cross under the LN header on TopMetal1,
through two arrays of 14 TopVia2 cuts (0.157 ohm with the TopMetal1), which
brings the worst of them to 0.67 ohm. LN crosses under the LP header once,
in its port, through two arrays of 10 cuts (0.22 ohm with the TopMetal1)
that all 31 units share, and comes to 0.88 ohm at its farthest unit
(column 7, bottom row). The core's own share, the bus and jog above the
bank, is 0.107 ohm a side. Every path misses the budget, and the largest
single part is each unit's own four TopVia2 cuts, 0.275 ohm.

The varactor is fed from the same bus through five stacks a side (each 64
Via3, 64 Via4, 16 TopVia1 and 4 TopVia2 cuts, 0.69 ohm), 0.14 ohm in
parallel, and then through its Metal2 and Metal3 trunk and row straps, about
0.27 ohm in all to its gates.

## 5. Span on the extracted core

With the core's [[cell]] in signoff/lcvco.toml pointing at the merged
netlist, the span bench ran on the extracted core with the buffer and
dividers as schematics (`signoff sim signoff/lcvco.toml span --corner C`,
2026-12-23). The schematic figures are those of the last whole run on the
schematic.

| Corner | f at code 0, extracted (MHz) | schematic | f at code 31, extracted (MHz) | schematic | Wall time |
|---|---|---|---|---|---|
| tt | 1017.7 | 1050 | 885.4 | 894.7 | 4 min 3 s |
| ss_cold | 1057.0 | 1081 | 906.3 | 906.3 | 5 min 36 s |
| ff_hot | 978.9 | 1019 | 870.6 | 887.9 | 2 min 53 s |

span_high (at least 1010 MHz) is missed at ff_hot, span_low (at most
910 MHz) is met at every corner.

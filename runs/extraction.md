# Core extraction against its budgets

The drawn core (layout/lcvco_core.tcl with the bank of layout/lcvco_bank.tcl)
passes the kit's DRC with no error and matches cells/lcvco_core.spice in
LVS, 309 devices and 11 ports, and measures 196.14 x 187.61 um (36,798 um2),
from `signoff run signoff/lcvco_core.toml` in the CI run named in the
README. Extraction is capacitance only.

Sections 1 to 3 were read on 2026-12-23 from a build of commit 7ab81fe
(`make layout`), which had 6 um LP and LN headers in the bank, a
196.14 x 179.61 um outline and the VB generator's tracks across the whole
bank. The later headers (section 4) add 7.2 fF to the hand sum of section 2,
and the shorter generator tracks (design notes 5.13) take 0.1 fF off it
(250.9 fF on the final build). The switch nodes were not read again on the
final build. The GDS was read with KLayout. The core AC bench
(benches/core_ac.sp) ran at tt only, as `signoff sim
signoff/lcvco_core.toml core_ac --corner tt`, on that build, on the
schematic (`--schematic`) and in a copy of the project whose merged netlist
had some capacitors taken out. The varactor (build/gds/lcvco_var.gds) and
the bank (its cell copied out of the core GDS) were extracted alone with
`signoff extract` in that copy.

## 1. Device counts

The netlists hold the devices below.

| Netlist                                           | nmos            | pmos | rhigh | cap_cmim | Capacitors |
|---------------------------------------------------|-----------------|------|-------|----------|------------|
| Magic's (build/extracted/lcvco_core.spice)        | 2517 one-finger | 7    | 197   | 110      | 3237       |
| merged (build/extracted/lcvco_core_merged.spice)  | 46              | 7    | 197   | 110      | 1756       |

The one-finger nmos of Magic's netlist fall into the groups below. The merge
joins each set of identical parallel fingers into one instance with m.

| Group                              | One-finger devices       | Merged instances |
|------------------------------------|--------------------------|------------------|
| varactor, 1 x 0.13 um              | 2320 (1160 a side)       | 2, m=1160        |
| cross-coupled pair, 2 x 0.13 um    | 20                       | 2, m=10          |
| pair end dummies                   | 2                        | 1, m=2           |
| tail, 4 x 1 um                     | 32                       | 1, m=32          |
| mirror reference, 4 x 1 um         | 2                        | 1, m=2           |
| tail row dummies                   | 4                        | 1, m=4           |
| bank switches, 4 x 0.13 um         | 124 (4 in each of 31)    | 31, m=4          |
| switch of the dummy unit           | 4                        | 1, m=4           |
| VB shunt, 5 x 0.13 um              | 4                        | 1, m=4           |
| bias complements, 0.5 x 0.13 um    | 5                        | 5                |
| total                              | 2517                     | 46               |

The varactor is drawn as 10 rows of two 58-finger devices a side. The pmos
are the five bias complements, the replica and the follower. The rhigh count
holds the 186 bars of the units, the 6 of the dummy unit and the 5 of the VB
generator. The cap_cmim count holds 62 unit MIMs, the 2 fixed MIMs (17.82 um),
the 4 VB MIMs, the 2 of the dummy unit and 40 dummies of the ring. With the
dummies dropped and parallel devices joined, 309 devices remain.

Magic's capacitors add up to 2708.3 fF. The merged netlist leaves out the
1481 of them that are under 0.1 fF and touch neither LP nor LN, 42.6 fF in
all. Both netlists also hold 197 resistors of 1e15 ohm (Rfloat), which give
ngspice a DC path from the floating poly body that Magic extracts for each
bias bar.

## 2. Capacitance across LP and LN

The budget allows 0.2 pF of non-MIM capacitance across LP and LN,
differential. Magic's coupling capacitors on the tank nodes are listed below
(fF).

| Coupling                           | LP     | LN     |
|------------------------------------|--------|--------|
| to VSS                             | 201.41 | 173.87 |
| to VTUNE                           | 145.23 | 145.28 |
| to the tail node (x1_tail)         | 6.76   | 11.94  |
| to every other net                 | 34.54  | 37.62  |
| total to nets other than the tank  | 387.94 | 368.72 |
| LP to LN                           | 54.81  | 54.81  |

By hand this is 54.81 + 387.94 x 368.72 / (387.94 + 368.72) = 243.8 fF
differential, 0.044 pF over the budget. The core AC bench at tt gives the
results below, at code 16 and VTUNE 0.6 V. The copies without capacitors
keep every device and every other coupling of the merged netlist.

| Netlist at tt                                  | c_lp (fF) | c_ln (fF) | c_tank (pF) | Imbalance (fF) |
|------------------------------------------------|-----------|-----------|-------------|----------------|
| merged, as built                               | 4186.8    | 4150.8    | 2.8138      | 36.03          |
| without the 649 capacitors on LP or LN         | 3760.8    | 3749.8    | 2.5678      | 10.97          |
| also without those on the 62 switch nodes      | 3696.9    | 3685.1    | 2.5250      | 11.84          |
| schematic (cells/lcvco_core.spice)             | 3674.1    | 3686.2    | 2.5155      | 12.08          |

The wiring across LP and LN is therefore 0.246 pF differential by the bench,
in line with the hand sum, and the budget is missed by about 0.045 pF. The
schematic's estimated loads of 100 fF from each tank node to VSS left
cells/lcvco.spice and benches/tank.spice at 7ab81fe, so the extraction is now
the only account of this wiring. The extracted core reads 0.298 pF more than
the schematic at tt. Of that, 0.246 pF is the LP and LN wiring, 0.043 pF the
wiring of the off units' switch nodes (section 3) and 0.009 pF the rest.

Extracted alone, the varactor and the bank carry the couplings below (fF).
The bank has no VTUNE net.

| Coupling                   | Varactor | Bank  |
|----------------------------|----------|-------|
| LP to VTUNE                | 144.09   | none  |
| LN to VTUNE                | 144.09   | none  |
| LP to VSS                  | 124.55   | 63.03 |
| LN to VSS                  | 124.55   | 40.85 |
| LP to other nets           | 0        | 34.20 |
| LN to other nets           | 0        | 35.80 |
| LP to LN                   | 0        | 46.13 |
| differential, by hand      | 134.3    | 89.0  |

The varactor section alone carries 0.134 pF of the wiring and the bank
0.089 pF, which leaves about 0.02 pF for the core's buses, the pair and the
tail. The bank holds 46.1 fF of the 54.8 fF direct LP to LN coupling.

LP carries 27.5 fF more to VSS than LN, 22.2 fF of it in the bank, and the
bench reads 36.03 fF of imbalance at tt against 10.97 fF without the LP and
LN wiring and 12.08 fF for the schematic. The tank_balance limit is 50 fF.

## 3. Off-unit switch nodes

The budget allows 1 fF of added capacitance on each switch node of a unit.
The switch nodes are the nets between a unit's MIM bottom plate and its
switch, the nmos with gate on B0 to B4 (four 4 um fingers a unit). Magic finds
7.04 to 7.68 fF on each of the 62 switch nodes of the 31 units (mean
7.35 fF), made up as below (fF). Junctions of the switch are device
capacitance and are not counted.

| Coupling                                | Least | Most  | Mean  |
|-----------------------------------------|-------|-------|-------|
| other node of the same unit             | 3.20  | 3.21  | 3.21  |
| VSS                                     | 1.36  | 2.21  | 1.59  |
| switch nodes of other units             | 0.41  | 1.25  | 0.99  |
| own tank node (LP or LN)                | 0.60  | 0.72  | 0.68  |
| own bit line                            | 0.27  | 0.49  | 0.35  |
| BIAS lines and bias bar nodes           | 0.18  | 0.48  | 0.31  |
| floating poly bodies of the bias bars   | 0.15  | 0.23  | 0.19  |
| other bit lines                         | 0     | 0.28  | 0.05  |
| other tank node                         | 0.02  | 0.04  | 0.03  |
| total                                   | 7.04  | 7.68  | 7.35  |

The nodes on LP plates carry 7.04 to 7.44 fF (mean 7.22 fF), those on LN
plates 7.37 to 7.68 fF (mean 7.49 fF). The merged netlist, without the
couplings under 0.1 fF, keeps 6.85 to 7.30 fF a node. Every node is over the
budget about sevenfold, so the off capacitance of each unit is higher than
the schematic's. At code 16 these couplings add 0.043 pF to the differential
tank capacitance at tt (section 2).

## 4. LP and LN bus resistance

Capacitance-only extraction has no wire resistance, so the path from the
core's TopMetal2 pin to the TopMetal1 plate of a unit was summed by hand from
the drawn widths, squares and cut counts in the GDS. The values are the
typical ones of the kit's Magic extraction rules (ihp-sg13g2-extract.tech),
TopMetal2 11 mohm/sq, TopMetal1 18 mohm/sq and TopVia2 1.1 ohm a cut, and
the kit's typical ITF (sg13g2_typ.itf) gives the same. Lengths run along
centre lines. The budget is 0.5 ohm a side.

On the build of 7ab81fe, with 6 um LP and LN headers and a 12 um LN port,
the farthest LP unit came to 0.544 ohm by hand and 0.513 ohm by the mesh
described below, and the farthest LN unit to 0.565 and 0.524 ohm, so the
budget was missed on both sides by one LP unit and six LN units. The
headers were then widened to 10 um and the bank's ports to 16 um
(layout/lcvco_bank.tcl, header_h and port_w). The bank grew by 8 um in
height, to a core of 196.14 x 187.61 um, and DRC and LVS still pass. The
figures below are those of the wider headers, from a build of the same
sources made on 2026-12-23 with `make layout`.

The GDS holds 875 TopVia2 cuts of 0.9 um. Each of the 62 unit plates has a
3 x 3 array (0.122 ohm). The inner LP straps (columns 1 to 6, two columns to
a strap) cross under the LN header on TopMetal1, through arrays of 21 cuts
below it and 35 cuts in the LP header. The LN port crosses under the LP
header through arrays of 24 cuts in its stub and 40 cuts in the LN header.
The LP straps of columns 0 and 7 lie outside the LN header and join the LP
header on TopMetal2. The LP port of the bank lies left of the centre line,
so the farthest LP unit is in column 7.

The farthest LP unit (column 7, bottom row) is reached as below.

| Segment                              | Drawn                            | Squares or cuts | Ohm   |
|--------------------------------------|----------------------------------|-----------------|-------|
| core bus, pin to the jog             | TopMetal2 6 um wide, 37.7 um     | 6.28 sq         | 0.069 |
| jog to the centre of the bank's port | TopMetal2 3 um wide, 7.1 um      | 2.36 sq         | 0.026 |
| bank port to the LP header           | TopMetal2 16 um wide, 12.9 um    | 0.81 sq         | 0.009 |
| header to column 7                   | TopMetal2 10 um wide, 101.1 um   | 10.11 sq        | 0.111 |
| column 7 strap to the bottom row     | TopMetal2 6.08 um wide, 80.7 um  | 13.27 sq        | 0.146 |
| TopVia2 onto the unit's plate        | 3 x 3                            | 9 cuts          | 0.122 |
| farthest LP unit                     |                                  |                 | 0.483 |

The farthest LN unit (columns 0 and 1, bottom row) is reached as below.

| Segment                                    | Drawn                            | Squares or cuts | Ohm   |
|--------------------------------------------|----------------------------------|-----------------|-------|
| core bus, pin to the jog                   | TopMetal2 6 um wide, 37.7 um     | 6.28 sq         | 0.069 |
| jog to the centre of the bank's port       | TopMetal2 3 um wide, 7.1 um      | 2.36 sq         | 0.026 |
| port stub to its TopVia2                   | TopMetal2 16 um wide, 3.0 um     | 0.19 sq         | 0.002 |
| TopVia2 down to TopMetal1                  | 8 x 3                            | 24 cuts         | 0.046 |
| TopMetal1 under the LP header              | 16 um wide, 22.0 um              | 1.37 sq         | 0.025 |
| TopVia2 up to the LN header                | 8 x 5                            | 40 cuts         | 0.028 |
| header to columns 0 and 1                  | TopMetal2 10 um wide, 83.5 um    | 8.35 sq         | 0.092 |
| strap of columns 0 and 1 to the bottom row | TopMetal2 14.76 um wide, 68.7 um | 4.65 sq         | 0.051 |
| TopVia2 onto the unit's plate              | 3 x 3                            | 9 cuts          | 0.122 |
| farthest LN unit                           |                                  |                 | 0.461 |

As a check, the same TopMetal2 and TopMetal1 shapes were cut into a resistor
mesh of 0.5 um squares, with each TopVia2 cut spread over the squares it
covers and each unit's TopMetal1 plate taken as one node, and solved in
ngspice by a one-off KLayout script that is not kept in the project. On the
earlier build a 0.25 um mesh gave the same to within 0.002 ohm. The hand
sums run 0.03 to 0.04 ohm above the mesh, because they count the corners and
the jog along centre lines. The mesh gives the resistance below from the
core's pin to each unit (ohm). Row 0 is the top row, and columns run from
left to right.

| Side, row | Col 0 | Col 1 | Col 2 | Col 3 | Col 4 | Col 5 | Col 6 | Col 7 |
|-----------|-------|-------|-------|-------|-------|-------|-------|-------|
| LP, 0     | 0.339 | 0.345 | 0.345 | 0.336 | 0.336 | 0.384 | 0.384 | 0.378 |
| LP, 1     | 0.355 | 0.351 | 0.351 | 0.343 | 0.343 | 0.391 | 0.391 | 0.394 |
| LP, 2     | 0.393 | 0.367 | 0.367 | 0.358 | dummy | 0.406 | 0.406 | 0.432 |
| LP, 3     | 0.408 | 0.373 | 0.373 | 0.365 | 0.365 | 0.412 | 0.412 | 0.447 |
| LN, 0     | 0.393 | 0.393 | 0.348 | 0.348 | 0.313 | 0.313 | 0.356 | 0.356 |
| LN, 1     | 0.400 | 0.400 | 0.355 | 0.355 | 0.320 | 0.320 | 0.363 | 0.363 |
| LN, 2     | 0.415 | 0.415 | 0.370 | 0.370 | dummy | 0.335 | 0.378 | 0.378 |
| LN, 3     | 0.421 | 0.421 | 0.376 | 0.376 | 0.341 | 0.341 | 0.385 | 0.385 |

The budget is met on both sides. The farthest LP unit comes to 0.483 ohm
by hand and 0.447 ohm by the mesh, the farthest LN unit to 0.461 ohm and
0.421 ohm. The largest single parts are the column 7 strap (0.146 ohm) and
each unit's own nine cuts (0.122 ohm). The core's own share, the bus and jog
above the bank, is 0.095 ohm a side. The wider headers add 7.2 fF to the
hand sum of section 2 (251.0 fF differential against 243.8 fF, from the
same reading of Magic's netlist), so the capacitance budget is missed by a
little more.

The varactor is fed from the core bus above the jog through five stacks a
side (each 64 Via3, 64 Via4, 16 TopVia1 and 4 TopVia2 cuts, 0.69 ohm), which
is 0.14 ohm in parallel. Its trunk and ten row straps follow, each row 61 um
of Metal2 and Metal3 (1.2 um) beside a 0.3 um Metal1 gate bar, fed from one
end with the gates spread along it. Taking a third of each strap's resistance
gives 0.074 ohm for the ten rows, and the Via1 of every gate adds 0.008 ohm,
so the gates are about 0.22 ohm from the bus.

## 5. Span on the extracted core

The span figures of the extracted core are in the table of the last whole
run in the README.

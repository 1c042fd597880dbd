# Core extraction against its budgets

The drawn core (layout/lcvco_core.tcl with the bank of layout/lcvco_bank.tcl)
passes the kit's DRC with no error and matches cells/lcvco_core.spice in
LVS, 324 devices and 12 ports since its power-down devices, and measures 196.14 x 187.61 um (36,798 um2),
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

## 6. Attempts after the first

The budgets of sections 2 and 3 were missed on the first drawn core. Four
more attempts, two on each budget, were built on 2026-12-24 from commit
a160efd with `make layout`. Each build was read from
build/extracted/lcvco_core.spice by a scratch script. It takes as switch
nodes the two nets of each unit that join a MIM bottom plate on LP or LN to
an nmos with its gate on B0 to B4, and sums every coupling on each. For the
tank it forms the hand sum of section 2, the LP to LN coupling plus the
series sum of every other coupling on LP and on LN. On the untouched build
it reads 251.1 fF and 7.04 to 7.68 fF, as sections 2 and 3 do. Span ran as
`signoff sim signoff/lcvco.toml span --corner ff_hot` and `--corner
ss_cold`, and the steps bench at ss_cold ran for S1, T2 and S2. An attempt
was kept only where `signoff run signoff/lcvco_core.toml` passed DRC and LVS
and span_high, span_low and step_max kept at least the margins of the
untouched build (6.04 MHz, 6.98 MHz and 0.152 points).

The attempts gave the figures below. The switch node column gives the least
and most of the 62 nodes with the mean in parentheses, and tank_balance is
the largest of the three corners. S1 and T1 were each built on the untouched
sources, T2 on T1 and S2 on T2.

| Attempt | What moved                                                                     | Switch node (fF)    | LP and LN (fF) | span_high ff_hot (MHz) | span_low ss_cold (MHz) | step_max ss_cold (%) | tank_balance (fF) | Kept |
|---------|--------------------------------------------------------------------------------|---------------------|----------------|------------------------|------------------------|----------------------|-------------------|------|
| none    | untouched build of a160efd                                                     | 7.04 to 7.68 (7.35) | 251.1          | 1016.04                | 903.02                 | 0.648                | 39.47             |      |
| S1      | switch stripes and stubs cut to the 0.16 um contacts                           | 6.15 to 6.78 (6.46) | 251.2          | 1019.21                | 903.01                 | 0.664                | 39.68             | no   |
| T1      | varactor's top contact row out, its stripes cut to 0.16 um, fixed MIM 18.04 um | 7.04 to 7.68 (7.35) | 227.6          | 1016.50                | 902.66                 | not run              | 39.62             | yes  |
| T2      | T1 with 0.6 um varactor straps, necked TopMetal1 crossings, fixed MIM 18.14 um | 7.04 to 7.68 (7.35) | 217.9          | 1016.50                | 902.35                 | 0.647                | 38.70             | yes  |
| S2      | S1 on T2, fixed MIM 18.30 um                                                   | 6.15 to 6.78 (6.46) | 218.1          | 1016.16                | 899.57                 | 0.659                | 38.87             | no   |

S1. Most of the 3.2 fF between the two switch nodes of a unit lies in the
switch itself. Its five source and drain stripes alternate between the two
nodes, 3.9 um long at a 0.25 um gap, where Magic's Metal1 sidewall rule
gives about 0.15 fF/um. The generator's 0.26 um Metal1 was cut back to the
0.16 um contacts, which widens the gap to 0.35 um, and the stubs under the
switch were narrowed the same way. The coupling fell to 2.34 fF and each
node by 0.89 fF. span_high rose by 3.2 MHz and span_low held, but step_max
rose from 0.648% to 0.664% (0.672% against 0.654% over the 30 mismatch
samples), so S1 was reverted. The largest step is the LSB at code 0, and a
smaller off capacitance widens every unit's swing.

S2. S1 was built again on T2 with the fixed MIMs grown to 18.30 um, to spend
its span_high gain on step_max. span_high came back to 1016.16 MHz and
span_low fell to 899.57 MHz, 2.8 MHz below T2, but step_max only came down
to 0.659%, so S2 was reverted. To first order span_high fixes the tank at
code 0 and span_low fixes it at code 31, which fixes a unit's swing and with
it the step at code 0. Under these three margins any cut of the switch-node
wiring moves margin from step_max to the span rows. The 1 fF budget, about 6
fF more off each node, would need either a looser step_max margin or a
smaller unit MIM.

T1. The 145 fF from each tank node to VTUNE lay mostly in the varactor rows.
Each of the 1180 source and drain stripes of a side (VTUNE) ended 0.21 um
below the Metal1 gate pads and bar. The generator's top contact row was
taken out of every stripe, which ends it 0.50 um below the pads, and the two
rows left and the stubs were cut to 0.16 um with a 0.05 um end cap, which
meets the contact enclosure rule (M1.c1). LP to VTUNE fell from 145.2 fF to
96.8 fF. The fixed MIMs grew from 17.82 um to 18.04 um, 11.9 fF each, so
that the tank keeps its capacitance at typical. The MIMs follow the cap
corner and the wiring does not, so span_high gained 0.47 MHz and span_low
0.37 MHz. Magic's as and ps for the varactor's VTUNE diffusion fell by about
a third, because Magic counts contact area into them. That junction lies
between VTUNE and VSS, outside the tank.

T2. The 1.2 um varactor straps came within 0.35 um of the next row's VTUNE
bar, and at 0.6 um they keep 0.95 um from it (5.1 fF differential). The
TopMetal1 crossings under the headers now narrow between their via arrays,
to 6 um for the three LP straps and 8 um for the LN port, which took the LP
to LN coupling from 60.1 fF to 54.9 fF. The fixed MIMs grew to 18.14 um.
This is the drawn core as committed.

The varactor and the bank, each extracted alone on the same builds, carry
the couplings below (fF). The varactor is build/gds/lcvco_var.gds, and the
bank is its cell flattened out of the core GDS. The bank was not read on T1,
where only its fixed MIMs moved. On this build the bank reads 96.2 fF
against the 89.0 fF of section 2, which was read on the earlier build with 6
um headers.

| Coupling                       | Untouched | T1     | T2     |
|--------------------------------|-----------|--------|--------|
| varactor, LP to VTUNE          | 144.09    | 95.70  | 85.39  |
| varactor, LP to VSS            | 124.55    | 125.48 | 124.96 |
| varactor, differential by hand | 134.3     | 110.6  | 105.2  |
| bank, LP to LN                 | 51.30     |        | 46.29  |
| bank, differential by hand     | 96.2      |        | 91.8   |

The drawn core still misses both budgets, by 17.9 fF across LP and LN and by
6.0 to 6.7 fF on each switch node. Of the varactor's 125 fF a side to VSS,
about 64 fF lies in the gate poly outside the channel (the contact heads and
end caps of 1160 fingers a side), by a Magic run of the varactor with that
poly removed. Fewer, wider fingers would cut it, and that is a change to the
varactor cell.

The bus resistance was summed by hand again as in section 4, with the
crossings' new TopMetal1 widths. The mesh was not run again. The LP units of
columns 1 to 6 now pass a neck, and the farthest of them (columns 5 and 6,
bottom row) is reached as below.

| Segment                                    | Drawn                                          | Squares or cuts | Ohm   |
|--------------------------------------------|------------------------------------------------|-----------------|-------|
| core bus, jog and bank port                | as in section 4                                |                 | 0.104 |
| LP header, port to columns 5 and 6         | TopMetal2 10 um wide, 61.4 um                  | 6.14 sq         | 0.068 |
| TopVia2 down to TopMetal1                  | in the LP header                               | 35 cuts         | 0.031 |
| TopMetal1 under the LN header              | 14.76 um wide, 7.95 um, and 6 um wide, 14.0 um | 2.87 sq         | 0.052 |
| TopVia2 up to the strap                    | below the LN header                            | 21 cuts         | 0.052 |
| strap of columns 5 and 6 to the bottom row | TopMetal2 14.76 um wide, 58.7 um               | 3.98 sq         | 0.044 |
| TopVia2 onto the unit's plate              | 3 x 3                                          | 9 cuts          | 0.122 |
| farthest LP unit through a crossing        |                                                |                 | 0.473 |

For the farthest LN unit the TopMetal1 under the LP header is now 2.95 um at
16 um, 14.0 um at 8 um and 5.0 um at 16 um wide, 2.25 squares and 0.040 ohm
against 0.025 ohm. The units come to the resistances below, all within the
budget of 0.5 ohm a side. The varactor's gates are not under that budget and
are given for completeness, with a third of each 0.6 um strap taken as in
section 4.

| Path                                               | Before (ohm) | T2 (ohm) |
|----------------------------------------------------|--------------|----------|
| farthest LP unit (column 7, no crossing)           | 0.483        | 0.483    |
| farthest LP unit through a crossing (columns 5, 6) | 0.448        | 0.473    |
| farthest LN unit (columns 0 and 1)                 | 0.461        | 0.476    |
| varactor gates from the core bus                   | 0.22         | 0.30     |

## 7. The assembled macro

The macro (layout/lcvco.tcl) was extracted whole and compared with its
leaves' extractions, net by net, in runs/macro_extraction.md (generated by
records/macro_extraction.tcl from the build of the commit that holds it).
The top adds 9.19 fF to LP and 8.73 fF to LN, 1.86 fF to CK1, 0.02 fF to
CK2 and 25.63 fF to CK4, of which 2.2 fF couples CK4 to EN, and these loads
are in the benches' own top, benches/loaded.spice. Apart from LP and LN,
whose couplings lie inside the core, no top net couples more than 2.2 fF to
any net but the supplies. The AC resonance of the
macro's merged extraction at codes 0 and 31 (VTUNE 0.6 V) lay within
0.03 to 0.13 MHz of the leaves with those loads at tt, ss_cold and ff_hot
(`signoff run signoff/lcvco_macro.toml`, row macro_tank_shift, on the
build of that commit, 2026-12-24).

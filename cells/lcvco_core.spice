* ----------------------------------------------------------------------------
* lcvco_core.spice  VCO core: pair, tail, varactors, bank
* ----------------------------------------------------------------------------

.include lcvco_pair.spice
.include lcvco_var.spice
.include lcvco_bank.spice

.subckt lcvco_core LP LN VTUNE IREF G0 G1 G2 B0 B1 B2 B3 B4 EN VDD VSS
x1  LP  LN  IREF  G0  G1  G2  ENB  VSS  lcvco_pair
x2  LP  LN  VTUNE  VSS  lcvco_var
x3  LP  LN  B0  B1  B2  B3  B4  EN  ENB  VDD  VSS  lcvco_bank

* enable inverter
* Minimum nmos and twice as wide a pmos: ENB drives only the gates of the
* switches and clamps, about 15 um, within a nanosecond.
xmenn  ENB  EN  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xmenp  ENB  EN  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
.ends lcvco_core

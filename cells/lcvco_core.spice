* ----------------------------------------------------------------------------
* lcvco_core.spice  VCO core: pair, tail, varactors, bank
* ----------------------------------------------------------------------------

.include lcvco_pair.spice
.include lcvco_var.spice
.include lcvco_bank.spice

.subckt lcvco_core LP LN VTUNE IREF B0 B1 B2 B3 B4 VDD VSS
x1  LP  LN  IREF   VSS  lcvco_pair
x2  LP  LN  VTUNE  VSS  lcvco_var
x3  LP  LN  B0  B1  B2  B3  B4  VDD  VSS  lcvco_bank
.ends lcvco_core

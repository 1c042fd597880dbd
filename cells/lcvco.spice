* ----------------------------------------------------------------------------
* lcvco.spice  lcvco top: core, squaring buffer, dividers
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files, which benches include beside
* this one. Wire loads are estimates until the core is drawn.

.subckt lcvco VDD VSS IREF VTUNE B0 B1 B2 B3 B4 LP LN CK4
xcore  LP  LN  VTUNE  IREF  B0  B1  B2  B3  B4  VDD  VSS  lcvco_core
xbuf   LP  LN  CK1  VDD  VSS  sqbuf
xdiv1  CK1  CK2  VDD  VSS  tspc_div2
xdiv2  CK2  CK4  VDD  VSS  tspc_div2

* estimated wire loads
* tank nodes: about 1 mm of TopMetal2 to the inductor and across the core
xwlp  LP   VSS  cparasitic  c=100f
xwln  LN   VSS  cparasitic  c=100f
xwc1  CK1  VSS  cparasitic  c=5f
xwc2  CK2  VSS  cparasitic  c=5f
xwc4  CK4  VSS  cparasitic  c=10f
.ends lcvco

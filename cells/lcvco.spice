* ----------------------------------------------------------------------------
* lcvco.spice  lcvco top: core, squaring buffer, dividers
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files, which benches include beside
* this one. The buffer and dividers are not drawn, so their wire loads are
* estimates.

.subckt lcvco VDD VSS IREF VTUNE B0 B1 B2 B3 B4 EN LP LN CK4
xcore  LP  LN  VTUNE  IREF  B0  B1  B2  B3  B4  EN  VDD  VSS  lcvco_core
xbuf   LP  LN  CK1  EN  VDD  VSS  sqbuf
xdiv1  CK1  CK2  EN  VDD  VSS  tspc_div2
xdiv2  CK2  CK4  EN  VDD  VSS  tspc_div2

* estimated wire loads of the clock path; the core's own come from its
* extraction
xwc1  CK1  VSS  cparasitic  c=5f
xwc2  CK2  VSS  cparasitic  c=5f
xwc4  CK4  VSS  cparasitic  c=10f
.ends lcvco

* ----------------------------------------------------------------------------
* lcvco.spice  lcvco top: core, tail switches, buffer, dividers, detector
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files. The macro's LVS compares its
* layout with this file, so it holds no wire loads: the benches' own top
* (benches/loaded.spice) adds those of the top's tracks.

.include lcvco_core.spice
.include sqbuf.spice
.include tspc_div2.spice
.include lcvco_tailsw.spice
.include lcvco_pkdet.spice
.include lcvco_cmp.spice

.subckt lcvco VDD VSS IREF VTUNE B0 B1 B2 B3 B4 A0 A1 A2 EN LP LN CK4 CLK AHI ALO
xcore  LP  LN  VTUNE  IREF  G0  G1  G2  B0  B1  B2  B3  B4  EN  VDD  VSS  lcvco_core
xsw    A0  A1  A2  IREF  G0  G1  G2  VDD  VSS  lcvco_tailsw
xbuf   LP  LN  CK1  EN  VDD  VSS  sqbuf
xdiv1  CK1  CK2  EN  VDD  VSS  tspc_div2
xdiv2  CK2  CK4  EN  VDD  VSS  tspc_div2

* amplitude detector and its two comparators, AHI above the window
xpk    LP  LN  IREF  DH  DL  REF  VDD  VSS  lcvco_pkdet
xcmph  DH  REF  CLK  AHI  VDD  VSS  lcvco_cmp
xcmpl  REF  DL  CLK  ALO  VDD  VSS  lcvco_cmp

* supply decoupling at the inductor edge, for the center tap's return
xdecap  VDD  VSS  cap_cmim  w=18u  l=18u  m=21      $ 21 x 0.49 pF

.ends lcvco

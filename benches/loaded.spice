* ----------------------------------------------------------------------------
* loaded.spice  lcvco top with the macro's own wiring loads
* ----------------------------------------------------------------------------
* The blocks of cells/lcvco.spice with the capacitance of the nets that
* the macro layout adds between them. The leaves bring their own extracted
* wiring, so only the top's tracks are added here.

.subckt lcvco_loaded VDD VSS IREF VTUNE B0 B1 B2 B3 B4 A0 A1 A2 EN LP LN CK4 CLK AHI ALO
xcore  LP  LN  VTUNE  IREF  G0  G1  G2  B0  B1  B2  B3  B4  EN  VDD  VSS  lcvco_core
xsw    A0  A1  A2  IREF  G0  G1  G2  VDD  VSS  lcvco_tailsw
xbuf   LP  LN  CK1  EN  VDD  VSS  sqbuf
xdiv1  CK1  CK2  EN  VDD  VSS  tspc_div2
xdiv2  CK2  CK4  EN  VDD  VSS  tspc_div2
xpk    LP  LN  IREF  DH  DL  REF  VDD  VSS  lcvco_pkdet
xcmph  DH  REF  CLK  AHI  VDD  VSS  lcvco_cmp
xcmpl  REF  DL  CLK  ALO  VDD  VSS  lcvco_cmp
xdecap  VDD  VSS  cap_cmim  w=18u  l=18u  m=21

* Top tracks, from Magic's netlist of the macro less those of its leaves
* (runs/macro_extraction.md, made by records/macro_extraction.tcl on the
* layout of the commit that set these values). Each net's couplings are
* taken to VSS; CK4's largest is 16.0 fF to CLK, beside it in the channel,
* and IREF's 16.3 fF to ALO.
xwlp  LP   VSS  cparasitic  c=14.49f
xwln  LN   VSS  cparasitic  c=14.27f
xwc1  CK1  VSS  cparasitic  c=1.86f
xwc4  CK4  VSS  cparasitic  c=38.48f
xwir  IREF VSS  cparasitic  c=54.40f
xwdh  DH   VSS  cparasitic  c=4.35f
xwdl  DL   VSS  cparasitic  c=14.64f
xwrf  REF  VSS  cparasitic  c=11.13f
xwck  CLK  VSS  cparasitic  c=59.51f
xwah  AHI  VSS  cparasitic  c=34.90f
xwal  ALO  VSS  cparasitic  c=56.69f
.ends lcvco_loaded

* ----------------------------------------------------------------------------
* tank.spice  core, buffer, detector and inductor with bench sources
* ----------------------------------------------------------------------------
* For AC and noise runs at the operating point, and for frequency
* transients. The dividers load only CK1, and their dynamic nodes, which
* have no DC path while the clock rests, made the operating point fall back
* to a transient one in some mismatch samples and made every AC sweep of
* the whole circuit about 17 times as slow.

.include ../cells/lcvco_core.spice
.include ../cells/lcvco_tailsw.spice
.include ../cells/sqbuf.spice
.include ../cells/lcvco_pkdet.spice
.include ../models/ind_ct10n.spice
.include conditions.spice
.include sources.spice

* core, buffer and inductor
xcore  lp  ln  vtune  iref  g0 g1 g2  b0 b1 b2 b3 b4  en  vdd  0  lcvco_core
xsw    a0  a1  a2  iref  g0  g1  g2  vdd  0  lcvco_tailsw
xbuf   lp  ln  ck1  en  vdd  0  sqbuf
xpk    lp  ln  iref  dh  dl  ref  vdd  0  lcvco_pkdet
xind   lp  ln  ct  ind_ct10n  rs={rs}
lct    ct  vdd  {lct}

* CK1's top track (1.9 fF, runs/macro_extraction.md) and the first
* divider's clock input, about 16 fF in its extraction (5.9 fF of wiring,
* its 2 x 2 um MIM and four gates)
xwc1   ck1  0  cparasitic  c=18f

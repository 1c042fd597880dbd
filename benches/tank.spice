* ----------------------------------------------------------------------------
* tank.spice  core, buffer and inductor with bench sources, no dividers
* ----------------------------------------------------------------------------
* For AC and noise runs at the operating point, and for frequency
* transients. The dividers load only CK1, and their dynamic nodes, which
* have no DC path while the clock rests, made the operating point fall back
* to a transient one in some mismatch samples and made every AC sweep of
* the whole circuit about 17 times as slow.

.include ../cells/lcvco_core.spice
.include ../cells/sqbuf.spice
.include ../models/ind_ct10n.spice
.include conditions.spice
.include sources.spice

* core, buffer and inductor
xcore  lp  ln  vtune  iref  b0 b1 b2 b3 b4  en  vdd  0  lcvco_core
xbuf   lp  ln  ck1  en  vdd  0  sqbuf
xind   lp  ln  vdd  ind_ct10n

* CK1's wire load as in cells/lcvco.spice and the first divider's clock
* input, about 9 fF
xwc1   ck1  0  cparasitic  c=14f

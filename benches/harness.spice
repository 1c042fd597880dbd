* ----------------------------------------------------------------------------
* harness.spice  bench sources and loads around the lcvco top
* ----------------------------------------------------------------------------

.include loaded.spice
.include ../models/ind_ct10n.spice
.include conditions.spice
.include sources.spice

* circuit, inductor and load
xdut   vdd 0 iref vtune b0 b1 b2 b3 b4 a0 a1 a2 en lp ln ck4 clk ahi alo  lcvco_loaded
xind   lp  ln  vdd  ind_ct10n  rs={rs}
xload  ckl ck4 vdd 0  sg13g2_inv_1
xlhi   ahin ahi vdd 0  sg13g2_inv_1
xllo   alon alo vdd 0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* lcvco_var.spice  inversion-mode MOS tuning varactors
* ----------------------------------------------------------------------------
* Written as the extraction simulates it: one finger a device, rfmode=1 and
* pre_layout=0, m on the kit device. The charge length of an RF finger at
* L = 0.13 um is then 1.47 times that of a 4-finger schematic device, so a
* multi-finger or pre_layout=1 form would under-state the tuning range by
* 30 to 40%.
*
* L = 0.13 um keeps the C-V centre lowest and the Q highest (over 300). The
* 1 um finger gives the most low-half capacitance for the slope at 0.6 V,
* because the RF card widens every finger's channel charge by 0.47 um.

.subckt lcvco_var LP LN VTUNE VSS

* LP side, 1160 um
xvp  VTUNE  LP  VTUNE  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=1160  rfmode=1  pre_layout=0

* LN side, mirrored
xvn  VTUNE  LN  VTUNE  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=1160  rfmode=1  pre_layout=0

.ends lcvco_var

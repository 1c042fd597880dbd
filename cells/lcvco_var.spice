* ----------------------------------------------------------------------------
* lcvco_var.spice  inversion-mode MOS tuning varactors
* ----------------------------------------------------------------------------
* Written as the extraction simulates it: one finger a device, rfmode=1 and
* pre_layout=0, m on the kit device. The RF card's charge length depends on
* ng and pre_layout, and a 4-finger schematic device moves only 0.72 times
* as much as the one-finger devices that sign-off simulates.
*
* L = 0.13 um keeps the C-V centre lowest and the Q highest (over 300). The
* 1 um finger holds the slope at 0.6 V lowest for the low half at ff.

.subckt lcvco_var LP LN VTUNE VSS

* LP side, 1160 um
xvp  VTUNE  LP  VTUNE  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=1160  rfmode=1  pre_layout=0

* LN side, mirrored
xvn  VTUNE  LN  VTUNE  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=1160  rfmode=1  pre_layout=0

.ends lcvco_var

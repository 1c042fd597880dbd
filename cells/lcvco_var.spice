* ----------------------------------------------------------------------------
* lcvco_var.spice  inversion-mode MOS tuning varactors
* ----------------------------------------------------------------------------
* Gate on the tank node, source and drain on VTUNE, bulk on VSS. The gate sits
* at VDD (center tap), so each device sees VDD - VTUNE.
*
* Short channels move the centre of the swing-averaged C-V curve down towards
* VTUNE 0.6 V (0.64 V small-signal at L = 0.13 um, 0.78 V at 0.45 um), so the
* halves 0.37-0.6 V and 0.6-0.82 V carry similar capacitance at every process
* corner. L = 0.13 um sections are the most balanced, L = 0.16 um sections add
* range for less area. The overlap capacitance that comes with short channels
* is absorbed by the fixed MIM.
*
* The unit is 4 fingers of 2.5 um, repeated with m. The kit's rfmode=1 card
* does not divide its gate resistance by ng: one 212-finger device showed
* Q = 5 at 960 MHz, a 4-finger unit Q = 190. One instance a section keeps
* the count of NQS devices, which set the transient run time, at four.

.subckt lcvco_var LP LN VTUNE VSS

* LP side: 800 um at 0.13 um, 880 um at 0.16 um
xvp1  VTUNE  LP  VTUNE  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=4  m=80  rfmode=1
xvp2  VTUNE  LP  VTUNE  VSS  sg13_lv_nmos  w=10u  l=0.16u  ng=4  m=88  rfmode=1

* LN side, mirrored
xvn1  VTUNE  LN  VTUNE  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=4  m=80  rfmode=1
xvn2  VTUNE  LN  VTUNE  VSS  sg13_lv_nmos  w=10u  l=0.16u  ng=4  m=88  rfmode=1

.ends lcvco_var

* ----------------------------------------------------------------------------
* lcvco_pair.spice  NMOS cross-coupled pair and mirror tail
* ----------------------------------------------------------------------------

.subckt lcvco_pair LP LN IREF G0 G1 G2 ENB VSS

* cross-coupled pair
* 20 um / 0.13 um: gm about 10 mS each at 0.8 mA, three times the 3.5 mS
* that a 570 ohm differential tank needs, so start-up holds at ss_cold.
* The gates are on the tank, so the pair is written as the extraction
* simulates it, one 2 um finger a device with rfmode=1 and pre_layout=0.
xmp  LP  LN  TAIL  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  m=10  rfmode=1  pre_layout=0
xmn  LN  LP  TAIL  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  m=10  rfmode=1  pre_layout=0

* tail mirror from IREF
* L = 1 um for output resistance and matching; 4 um per finger unit, the
* reference is 2 units. A fixed 22 units and binary segments of 2, 4 and 8
* units on their own gate lines (G0, G1, G2, switched between IREF and VSS
* outside) give 1.1 to 1.8 mA in 0.1 mA steps at 100 uA; code 5 is 1.6 mA.
xmref  IREF  IREF  VSS  VSS  sg13_lv_nmos  w=8u    l=1u  ng=2
xmtail TAIL  IREF  VSS  VSS  sg13_lv_nmos  w=88u   l=1u  ng=22
xmseg0 TAIL  G0    VSS  VSS  sg13_lv_nmos  w=8u    l=1u  ng=2
xmseg1 TAIL  G1    VSS  VSS  sg13_lv_nmos  w=16u   l=1u  ng=4
xmseg2 TAIL  G2    VSS  VSS  sg13_lv_nmos  w=32u   l=1u  ng=8

* sleep clamp on the mirror's gate line
* It must also sink a reference left on in sleep: 4 um holds 120 uA under
* 25 mV at ss_cold, and the tail then carries about 30 nA at tt.
xmclamp IREF  ENB   VSS  VSS  sg13_lv_nmos  w=4u    l=0.13u

.ends lcvco_pair

* ----------------------------------------------------------------------------
* lcvco_pair.spice  NMOS cross-coupled pair and mirror tail
* ----------------------------------------------------------------------------

.subckt lcvco_pair LP LN IREF ENB VSS

* cross-coupled pair
* 20 um / 0.13 um: gm about 10 mS each at 0.8 mA, three times the 3.5 mS
* that a 570 ohm differential tank needs, so start-up holds at ss_cold.
* The gates are on the tank, so the pair is written as the extraction
* simulates it, one 2 um finger a device with rfmode=1 and pre_layout=0.
xmp  LP  LN  TAIL  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  m=10  rfmode=1  pre_layout=0
xmn  LN  LP  TAIL  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  m=10  rfmode=1  pre_layout=0

* tail mirror 1:16 from IREF
* L = 1 um for output resistance and matching; 4 um per finger unit, the
* reference is 2 units and the tail 32, so 100 uA gives 1.6 mA
xmref  IREF  IREF  VSS  VSS  sg13_lv_nmos  w=8u    l=1u  ng=2
xmtail TAIL  IREF  VSS  VSS  sg13_lv_nmos  w=128u  l=1u  ng=32

* sleep clamp on the mirror's gate line
* It must also sink a reference left on in sleep: 4 um holds 120 uA under
* 25 mV at ss_cold, and the tail then carries about 30 nA at tt.
xmclamp IREF  ENB   VSS  VSS  sg13_lv_nmos  w=4u    l=0.13u

.ends lcvco_pair

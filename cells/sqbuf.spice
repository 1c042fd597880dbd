* ----------------------------------------------------------------------------
* sqbuf.spice  tank swing to CMOS clock squaring buffer
* ----------------------------------------------------------------------------

.subckt sqbuf LP LN CK1 EN VDD VSS

* ----------------------------------------------------------------------------
* AC coupling
* ----------------------------------------------------------------------------
* The MIM top plate goes on the inverter input so that the bottom-plate
* parasitic lands on the tank, where it is negligible.
xccp   INP  LP   cap_cmim      w=8u    l=8u                $ 97 fF, tank sees about 8 fF
xccn   INN  LN   cap_cmim      w=8u    l=8u                $ as xccp

* ----------------------------------------------------------------------------
* Self-biased input stages
* ----------------------------------------------------------------------------
xrfp   FBP  INP  VSS  rhigh    w=0.5u  l=34u               $ 100 kohm, Rf Cc about 10 ns
xmp1p  P1   INP  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ 2:1 puts the trip near VDD/2
xmn1p  P1   INP  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ about 20 uA at the trip point
xrfn   FBN  INN  VSS  rhigh    w=0.5u  l=34u               $ as xrfp
xmp1n  N1   INN  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ as xmp1p
xmn1n  N1   INN  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ as xmn1p

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xmpen  ENB  EN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ clamps on within 70 ps at ss_cold
xmnen  ENB  EN   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* The feedback switches sit at the stage 1 output, which is near a rail for
* most of the cycle. At INP they would stay near mid-rail, where a switch at
* ss_cold is megohms and nonlinear, and there they moved the duty by 0.5%.
xmsnp  FBP  EN   P1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ 1:1.5 keeps the duty within 0.1% for 6 uA more buffer current
xmspp  FBP  ENB  P1   VDD  sg13_lv_pmos  w=0.75u l=0.13u  ng=1
xmsnn  FBN  EN   N1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ as xmsnp
xmspn  FBN  ENB  N1   VDD  sg13_lv_pmos  w=0.75u l=0.13u  ng=1

* Sleep holds INP low and INN high, the state the weak latch already holds.
* Both inputs at one rail would make the latch fight stage 2. The clamps close
* while the tank still rings down, and they stay under 300 ohm at ss, 1.08 V,
* -40 C to keep the dying swing within 50 mV of the rails.
xmcp   INP  ENB  VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ 250 ohm at ss_cold
xmcn   INN  EN   VDD  VDD  sg13_lv_pmos  w=9u    l=0.13u  ng=2  $ 280 ohm at ss_cold
* off dummies, so that INP and INN carry the same junction load
xmdp   INP  VDD  VDD  VDD  sg13_lv_pmos  w=9u    l=0.13u  ng=2  $ matches xmcn
xmdn   INN  VSS  VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ matches xmcp

* ----------------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------------
* At ss_cold and 1010 MHz P1 swings only about 0.5 V. With the drawn wiring
* on P2 and N2, a 2 um / 1 um stage 2 no longer flipped the latch there
* (CK1 duty 20% from a 0.4 V input), so it is 1.5 times wider.
xmp2p  P2   P1   VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u  ng=1  $ same ratio, same trip as stage 1
xmn2p  P2   P1   VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmp2n  N2   N1   VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u  ng=1
xmn2n  N2   N1   VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* weak latch between the two paths
xmpla  N2   P2   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ 0.2 of stage 2, so the input stages win
xmnla  N2   P2   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmplb  P2   N2   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmnlb  P2   N2   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

xmp3p  P3   P2   VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn3p  P3   P2   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
* N3 is left open. This stage only loads N2 exactly as P2 is loaded.
xmp3n  N3   N2   VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn3n  N3   N2   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
xmp4   CK1  P3   VDD  VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ divider clock gates plus wire
xmn4   CK1  P3   VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2

.ends sqbuf

* ----------------------------------------------------------------------------
* tspc_div2.spice  TSPC divide-by-2 without reset
* ----------------------------------------------------------------------------

.subckt tspc_div2 CK Q EN VDD VSS

* ----------------------------------------------------------------------------
* Precharge stage, transparent with CK low
* ----------------------------------------------------------------------------
xm1    S1   D    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ stacked pair, twice the NMOS
xm2    A    CK   S1   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm3    A    D    VSS  VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Evaluate stage
* ----------------------------------------------------------------------------
xm4    B    CK   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ precharge only, kept light on CK
xm5    B    A    S2   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  $ stacked pair discharges B in half a CK period
xm6    S2   CK   VSS  VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* D is the inverted state and feeds stage 1 directly, which makes the toggle.
xm7    D    B    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm8    D    CK   S3   VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  $ stacked pair, matched to xm7
xm9    S3   B    VSS  VSS  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
xm10   Q    D    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ next divider or sg13g2_inv_1
xm11   Q    D    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Sleep pull-up
* ----------------------------------------------------------------------------
* With CK parked low D is held by nothing. Pulling it high parks Q low and
* leaves every node of the stage static.
xm12   D    EN   VDD  VDD  sg13_lv_pmos  w=0.15u l=0.13u  ng=1  $ minimum, beats leakage only, light on D

* ----------------------------------------------------------------------------
* Node capacitors
* ----------------------------------------------------------------------------
* Each of S1, A, S2, B and D floats for part of every cycle, and the CK edges
* and the neighbouring gates kick it up to 0.2 V past a rail. At 1.32 V that
* put 1.52 V across xm2, xm3 and xm5, so these nodes carry a MIM cap to VSS.
* The CK cap damps the 90 mV preshoot of the clock driver at ss and 1.32 V.
* Every cap is 2 x 2 um, the smallest that the kit's generator draws.
xcs1   S1   VSS  cap_cmim  w=2u    l=2u    $ 6.3 fF, S1 rides up with D and CK
xca    A    VSS  cap_cmim  w=2u    l=2u    $ 6.3 fF, A lifts with CK while it holds high
xcs2   S2   VSS  cap_cmim  w=2u    l=2u    $ 6.3 fF, charge from xm6 turning off
xcb    B    VSS  cap_cmim  w=2u    l=2u    $ 6.3 fF, CK feedthrough of xm4 and A through xm5
xcd    D    VSS  cap_cmim  w=2u    l=2u    $ 6.3 fF, B through xm7 and CK through xm8
xcck   CK   VSS  cap_cmim  w=2u    l=2u    $ 6.3 fF

.ends tspc_div2

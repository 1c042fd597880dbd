* ----------------------------------------------------------------------------
* tspc_div2.spice  TSPC divide-by-2 without reset
* ----------------------------------------------------------------------------

.subckt tspc_div2 CK Q VDD VSS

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

.ends tspc_div2

* ----------------------------------------------------------------------------
* lcvco_tailsw.spice  tail segment gate switches
* ----------------------------------------------------------------------------

.subckt lcvco_tailsw A0 A1 A2 IREF G0 G1 G2 VDD VSS

* pass gates, segment on
* The gate lines carry no DC current, so the switches are sized for
* settling alone. At ss_cold both devices are near threshold with IREF at
* 0.56 V and VDD 1.08 V, and 1 um a side left the largest segment's gates
* 5 mV short of IREF for 123 ns; 2 um halves that.
xmn0  G0  A0   IREF  VSS  sg13_lv_nmos  w=2u    l=0.13u
xmp0  G0  AB0  IREF  VDD  sg13_lv_pmos  w=2u    l=0.13u
xmn1  G1  A1   IREF  VSS  sg13_lv_nmos  w=2u    l=0.13u
xmp1  G1  AB1  IREF  VDD  sg13_lv_pmos  w=2u    l=0.13u
xmn2  G2  A2   IREF  VSS  sg13_lv_nmos  w=2u    l=0.13u
xmp2  G2  AB2  IREF  VDD  sg13_lv_pmos  w=2u    l=0.13u

* pull-downs, segment off
xmd0  G0  AB0  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xmd1  G1  AB1  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xmd2  G2  AB2  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* code inverters
xin0  AB0  A0  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xip0  AB0  A0  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
xin1  AB1  A1  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xip1  AB1  A1  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
xin2  AB2  A2  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xip2  AB2  A2  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u

.ends lcvco_tailsw

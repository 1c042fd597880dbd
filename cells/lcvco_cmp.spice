* ----------------------------------------------------------------------------
* lcvco_cmp.spice  clocked comparator of the amplitude loop
* ----------------------------------------------------------------------------

.subckt lcvco_cmp INP INN CLK OUT VDD VSS

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
xmpck  CKN  CLK  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmnck  CKN  CLK  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* StrongARM latch, PMOS inputs, evaluates with CLK high
* ----------------------------------------------------------------------------
xmtail T    CKN  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ limits the current at VDD - 0.8 V, where the latch's offset would reach the input
* Four devices a side in two ABBA groups about the tail, each of two 4 um
* fingers. Every device draws its own mismatch, which averages the length
* spread as well.
xminp1 P    INP  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2  $ 32 um a side, for current in weak inversion at ss_cold and VDD - 0.45 V
xminn1 Q    INN  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2  $ and a lower overdrive at VDD - 0.8 V, where the latch's share of the offset falls
xminn2 Q    INN  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2
xminp2 P    INP  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2
xminp3 P    INP  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2
xminn3 Q    INN  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2
xminn4 Q    INN  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2
xminp4 P    INP  T    VDD  sg13_lv_pmos  w=8u    l=0.25u  ng=2
xmpx   X    Y    P    VDD  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1  $ short and wide: more current into X and Y, and less of its offset at the input than 1 x 0.25 um
xmpy   Y    X    Q    VDD  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1  $ 1.4 um is the widest that clears the tap in the VDD rail
xmnx   X    Y    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.25u  ng=1  $ half width loads X and Y less, with no change in offset
xmny   Y    X    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.25u  ng=1

* X and Y reset to VSS with CLK low. P and Q then discharge through xmpx
* and xmpy to near the PMOS threshold, where evaluation starts; resetting
* them to VSS as well cost 3 ns at ss_cold. Both end every evaluation near
* VDD, so no decision is carried over.
xmrx   X    CKN  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmry   Y    CKN  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* X and Y rise together before they part. A PMOS twice the NMOS keeps the
* trip point above that common rise, so that OUT never glitches.
xmpxb  XB   X    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmnxb  XB   X    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpyb  YB   Y    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmnyb  YB   Y    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* NAND latch, holds the decision for the whole cycle
* ----------------------------------------------------------------------------
xmpo1  OUT  YB   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmpo2  OUT  OUTB VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmno1  OUT  YB   SO   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmno2  SO   OUTB VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmpb1  OUTB XB   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmpb2  OUTB OUT  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmnb1  OUTB XB   SB   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmnb2  SB   OUT  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends lcvco_cmp

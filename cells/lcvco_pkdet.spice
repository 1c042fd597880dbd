* ----------------------------------------------------------------------------
* lcvco_pkdet.spice  tank swing peak detector for the amplitude loop
* ----------------------------------------------------------------------------

.subckt lcvco_pkdet LP LN IREF DH DL REF VDD VSS

* ----------------------------------------------------------------------------
* Detector followers and replica
* ----------------------------------------------------------------------------
* About 6 uA in 2 um keeps the followers in weak inversion, so HOLD rides
* the peaks of LP and LN; each gate loads the tank with under 4 fF. The
* replica is both followers' width at both followers' current, so HOLD and
* RSRC sit together at zero swing.
xmfp   VDD  LP   HOLD  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmfn   VDD  LN   HOLD  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmfr   VDD  VDD  RSRC  VSS  sg13_lv_nmos  w=4u    l=0.13u  ng=2

* hold capacitor
xch    HOLD VSS  cap_cmim  w=13u   l=6u                    $ 124 fF, 20 mV of 2f ripple on HOLD

* ----------------------------------------------------------------------------
* Threshold string
* ----------------------------------------------------------------------------
* rppd moves 10% over process and 170 ppm/K, against rhigh's 25% and
* -2300 ppm/K. Each 5.6 um bar is about 2.9 kohm, 35 mV at 12 uA. The
* thresholds are set by DL's 6 bars less REF's 2, and DH's 2 shorter bars
* more, and REF's 2 bars keep the comparators' inputs 0.5 to 0.7 V below
* VDD. Each bar is its own device, as drawn, so that its contact heads are
* simulated.
xrl1   HOLD RL1  VSS  rppd  w=0.5u  l=5.6u
xrl2   RL1  RL2  VSS  rppd  w=0.5u  l=5.6u
xrl3   RL2  RL3  VSS  rppd  w=0.5u  l=5.6u
xrl4   RL3  RL4  VSS  rppd  w=0.5u  l=5.6u
xrl5   RL4  RL5  VSS  rppd  w=0.5u  l=5.6u
xrl6   RL5  DL   VSS  rppd  w=0.5u  l=5.6u
xrh1   DL   RH1  VSS  rppd  w=0.5u  l=4.9u
xrh2   RH1  DH   VSS  rppd  w=0.5u  l=4.9u
xrr1   RSRC RR1  VSS  rppd  w=0.5u  l=5.6u
xrr2   RR1  REF  VSS  rppd  w=0.5u  l=5.6u

* tap capacitors, with the string a 1 ns filter
xcl    DL   VSS  cap_cmim  w=3.5u  l=6u                    $ 35 fF
xchi   DH   VSS  cap_cmim  w=3.5u  l=6u
xcr    REF  VSS  cap_cmim  w=3.5u  l=6u

* ----------------------------------------------------------------------------
* Sinks from the core's mirror line
* ----------------------------------------------------------------------------
* Four of the reference's own 4 um / 1 um fingers in series carry 0.94 to
* 0.98 of 12.5 uA over the corners. A single 0.5 um / 1 um device carried
* 0.72 to 0.99 of its 6.25 uA between ss_cold and ff_hot, through its
* narrow-width effect. IREF at VSS in sleep turns both stacks off.
xmsd1  DH   IREF SD1  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsd2  SD1  IREF SD2  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsd3  SD2  IREF SD3  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsd4  SD3  IREF VSS  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsr1  REF  IREF SR1  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsr2  SR1  IREF SR2  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsr3  SR2  IREF SR3  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1
xmsr4  SR3  IREF VSS  VSS  sg13_lv_nmos  w=4u  l=1u  ng=1

.ends lcvco_pkdet

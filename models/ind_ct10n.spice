* ----------------------------------------------------------------------------
* ind_ct10n.spice  off-core 10 nH center-tapped tank inductor
* ----------------------------------------------------------------------------
* Lumped model of the inductor outside the drawn core: 2 x 2.941 nH with
* k = 0.7 gives 10.0 nH differential and 0.88 nH common-mode at each node, and
* 2 x 2.513 ohm gives Q = 12.0 at 960 MHz. The coupling keeps the tank's
* common-mode resonance above 4 GHz, well clear of 2f.

.subckt ind_ct10n LP LN CT
L1  LP  n1  2.941n
R1  n1  CT  2.513
R2  CT  n2  2.513
L2  n2  LN  2.941n
* both halves wound the same way, so differential current sees L1+L2+2M
K1  L1  L2  0.7
.ends ind_ct10n

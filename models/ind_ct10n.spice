* ----------------------------------------------------------------------------
* ind_ct10n.spice  off-core 10 nH center-tapped tank inductor
* ----------------------------------------------------------------------------
* Lumped model of the inductor outside the drawn core: 2 x 2.941 nH with
* k = 0.7 gives 10.0 nH differential and 0.88 nH common-mode at each node, and
* 2 x 2.513 ohm gives Q = 12.0 at 960 MHz. The coupling keeps the tank's
* common-mode resonance above 4 GHz, well clear of 2f.
* rs sets each half's series resistance, so Q = 30.16 / rs at 960 MHz: a
* spiral's copper gives about 1.88 ohm (Q 16) at -40 C and 3.35 ohm (Q 9)
* at 105 C.

.subckt ind_ct10n LP LN CT rs=2.513
L1  LP  n1  2.941n
R1  n1  CT  {rs}
R2  CT  n2  {rs}
L2  n2  LN  2.941n
* both halves wound the same way, so differential current sees L1+L2+2M
K1  L1  L2  0.7
.ends ind_ct10n

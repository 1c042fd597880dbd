# sqbuf and tspc_div2, block bench results

## 1. Design

The squaring buffer (cells/sqbuf.spice) couples LP and LN through 97 fF MIM capacitors (8 um x 8 um) into two self-biased inverters (2 um / 1 um, L = 0.13 um), each held at its trip point by a 100 kohm rhigh bar from output to input. A second inverter of the same ratio follows on each side, and a weak latch pulls the two paths into antiphase (at 0.3 of the second inverter's strength when this record was made; the second inverter is 3 um / 1.5 um and the latch 0.2 of it since the buffer was drawn). The P path then drives CK1 through a 2 um / 1 um stage and a 4 um / 2 um driver. The N path ends in a matching stage with an open output, so that both latch nodes carry the same load.

The divider (cells/tspc_div2.spice) is a nine-transistor TSPC flip-flop whose inverted state node feeds its own data input, followed by a 1 um / 0.5 um inverter on Q. It has no reset and starts dividing from the supply ramp.

The stack nodes S1 and S2 and the dynamic nodes A, B and D float for part of every cycle. The clock edges and the neighbouring gates couple into them, and without added capacitance they moved up to 0.2 V past a rail, which at 1.32 V put 1.52 V across xm2, xm3 and xm5. Each of these nodes therefore carries a MIM capacitor to VSS (3.6 fF on S1 and S2, 6.3 fF on A, B and D), and a further 6.3 fF on CK damps the preshoot of the clock driver. The capacitors raise the current of both dividers from about 21 uA to 45 uA at tt, and the chain still divides at 1.4 GHz at ss_cold.

## 2. Method

Every transient figure comes from benches/buffer_divider.sp, run with ngspice 45 and the kit .spiceinit (one thread). Corners were set by editing the three .lib lines, .temp and the vdd parameter in a copy of the bench. The supply ramps from 0 to VDD in 20 ns through 1 ohm, with no initial conditions. LP and LN are driven by antiphase sines about VDD through 100 ohm each, present from time zero. CK2 drives the second divider, and CK4 drives an sg13g2_inv_1. Levels, duty, ratio and currents are taken after 100 ns, and currents are averaged over 24 CK4 cycles. Every node has 1 pS to ground (rshunt) as in the sign-off flow. Device stress is the largest of |Vgs|, |Vgd| and |Vds| of any device of either divider over the whole run, including the ramp.

The crossings were run once each. The two ss crossings use the ss_cold process and temperature with the other supply or passive corner, and the two ff crossings do the same from ff_hot.

## 3. Results at the corners

The following table gives the results at 960 MHz and 0.6 V peak differential. The buffer rows (duty, LP to INP swing, buffer current, first toggle, bias error) were measured with the divider before its node capacitors; the ratio, CK4 swing, divider current and stress rows with the divider as it is now.

| Figure                        | tt    | ss_cold | ff_hot | ss 1.32 V | ff 1.08 V | ss bcs | ff wcs | Limit       |
|-------------------------------|-------|---------|--------|-----------|-----------|--------|--------|-------------|
| CK1 duty (%)                  | 49.91 | 50.05   | 49.70  | 49.84     | 49.69     | 49.96  | 49.78  | 45 to 55    |
| CK4 period / input period     | 4.000 | 4.000   | 4.000  | 4.000     | 4.000     | 4.000  | 4.000  | 4.00        |
| CK4 out_swing_pct (%)         | 99.93 | 99.93   | 99.92  | 99.93     | 99.93     | 99.92  | 99.93  | >= 90       |
| LP to INP swing (%)           | 92.5  | 94.7    | 90.9   | 92.9      | 92.1      | 94.7   | 92.0   |             |
| Buffer supply current (uA)    | 99.4  | 77.0    | 171.9  | 101.1     | 105.0     | 77.8   | 167.6  | <= 900 at tt|
| Divider supply current (uA)   | 45.3  | 41.2    | 49.2   | 51.6      | 39.7      | 37.4   | 54.3   | <= 400 at tt|
| CK1 first toggle (ns)         | 14.6  | 19.9    | 9.5    | 17.7      | 11.6      | 17.9   | 10.5   |             |
| Divider device stress (V)     | 1.301 | 1.200   | 1.425  | 1.435     | 1.172     | 1.208  | 1.416  | <= 1.5      |
| INP bias at 30 ns, error (mV) | 5.5   | 12.4    | 0.5    | 20.0      | 0.7       | 0.9    | 8.9    |             |

CK1 reached both rails (clipped swing 100% of VDD) in every run. The bias error is the mean of INP over ten input cycles from 30 ns, less the same mean from 100 ns.

## 4. Device stress

The following table gives the worst divider device at the three 1.32 V corners, at 960 MHz and 0.6 V peak differential. The whole-circuit start bench (benches/start.tcl) at ff_hot gave 1.421 V, also on the Vds of xm5 in the first divider.

| Corner            | Stress (V) | Device, first divider | CK1 peak (V) | Limit  |
|-------------------|------------|-----------------------|--------------|--------|
| ff_hot            | 1.425      | xm5, Vds              | 1.365        | <= 1.5 |
| ss, 1.32 V, -40 C | 1.435      | xm4, Vgd              | 1.397        | <= 1.5 |
| tt, 1.32 V, 27 C  | 1.428      | xm5, Vds              | 1.380        | <= 1.5 |

The clock driver overshoots VDD by up to 77 mV at ss and 1.32 V, and this preshoot adds directly to the Vgd of xm4.

## 5. Input range

The following table gives CK1 duty and the bias error at 30 ns over the input range. Every run divided by exactly 4.000, CK4 out_swing_pct stayed between 99.91% and 99.94%, and divider stress stayed at or below 1.425 V.

| Corner  | Input           | CK1 duty (%) | Bias error (mV) | Buffer (uA) | First toggle (ns) |
|---------|-----------------|--------------|-----------------|-------------|-------------------|
| tt      | 880 MHz, 0.3 V  | 49.77        | 0.3             | 103.3       | 17.1              |
| tt      | 880 MHz, 0.9 V  | 49.89        | 12.7            | 89.9        | 12.6              |
| tt      | 1060 MHz, 0.3 V | 49.81        | 0.4             | 118.5       | 17.9              |
| tt      | 1060 MHz, 0.9 V | 50.04        | 14.1            | 105.6       | 12.5              |
| tt      | 1200 MHz, 0.6 V | 49.99        | 5.6             | 120.2       | 15.1              |
| ss_cold | 880 MHz, 0.3 V  | 50.14        | 0.0             | 64.3        | 24.1              |
| ss_cold | 880 MHz, 0.9 V  | 50.10        | 33.9            | 71.7        | 17.1              |
| ss_cold | 1060 MHz, 0.3 V | 50.43        | 0.1             | 75.3        | 24.7              |
| ss_cold | 1060 MHz, 0.9 V | 50.19        | 34.5            | 85.6        | 18.0              |
| ff_hot  | 880 MHz, 0.3 V  | 49.71        | 0.0             | 209.9       | 11.4              |
| ff_hot  | 880 MHz, 0.9 V  | 49.79        | 1.2             | 140.7       | 10.1              |
| ff_hot  | 1060 MHz, 0.3 V | 49.82        | 0.1             | 226.7       | 11.5              |
| ff_hot  | 1060 MHz, 0.9 V | 49.75        | 1.6             | 158.2       | 9.4               |

The divider at 1.2 GHz (tt) and at 1.06 GHz (ss_cold) is covered by these runs.

## 6. Input loading and coupling corner

The following table gives small-signal figures at the self-biased operating point, with LP driven alone and LN held at VDD. They come from a scratch AC deck (build/h1/ac_in.sp), not from the block bench. The corner is where the LP to INP transfer falls to 70.7% of its value at 10 GHz. It includes the Miller multiplication of the feedback resistor by the inverter gain, so it sits well above the plain 1/(2 pi Rf Cc) of 16 MHz.

| Figure                           | tt    | ss_cold | ff_hot | Limit        |
|----------------------------------|-------|---------|--------|--------------|
| Load on LP at 960 MHz (fF)       | 7.7   | 4.7     | 11.6   | about 50     |
| Input high-pass corner (MHz)     | 167   | 62      | 293    | well below 880 |
| Transfer at 880 MHz, of 10 GHz   | 0.98  | 0.95    | 0.95   |              |

## 7. Open points

With a 0.9 V peak input at ss_cold, the mean of INP is still 34 mV from its settled value at 30 ns. The inverter then spends most of each cycle out of its linear region, so the Miller speed-up is lost and the large-signal time constant is about Rf Cc, near 14 ns at ss_cold. A smaller input swing settles within 1 mV. Duty was not measured at 30 ns.

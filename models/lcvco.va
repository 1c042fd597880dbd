// ==============================================================================
//  lcvco.va   Behavioural model of the oscillator
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// Gauss-Chebyshev points of the second kind for the swing average, and
// passes of the swing and the average solved together
`define POINTS 24
`define PASSES 4

// LN is spelled ln_ because ln is the natural logarithm in Verilog-A.
module lcvco(lp, ln_, vdd, vss, vtune, b4, b3, b2, b1, b0, en, a2, a1, a0, ahi, alo);
    inout lp, ln_, vdd, vss, vtune, b4, b3, b2, b1, b0, en, a2, a1, a0, ahi, alo;
    electrical lp, ln_, vdd, vss, vtune, b4, b3, b2, b1, b0, en, a2, a1, a0, ahi, alo;
    electrical x, y;

    // tank, differential; the loss terms below hold with the inductor's
    // series resistance at rfit, and r sets the inductor of the run
    parameter real l      = 10e-9    from (0:inf);
    parameter real r      = 5.026    from [0:inf);
    parameter real rfit   = 5.026    from [0:inf);
    parameter real clarge = 0.0;
    parameter real cfix   = 2.02e-12 from [0:inf);
    parameter real cbit0  = 24.8e-15 from [0:inf);
    parameter real cbit1  = 49.5e-15 from [0:inf);
    parameter real cbit2  = 98.7e-15 from [0:inf);
    parameter real cbit3  = 198e-15  from [0:inf);
    parameter real cbit4  = 394e-15  from [0:inf);

    // varactor pair, differential: depletion slope (F/V) and a sharp and a
    // broad step of inversion against VDD - VTUNE
    parameter real cdep   = 63.8e-15;
    parameter real cinv1  = 410e-15  from [0:inf);
    parameter real vinv1  = 0.545;
    parameter real winv1  = 0.076    from (0:inf);
    parameter real cinv2  = 164e-15  from [0:inf);
    parameter real vinv2  = 0.732;
    parameter real winv2  = 0.186    from (0:inf);

    // swing and currents
    parameter real gtank  = 1.25e-3  from (0:inf);
    parameter real gbit0  = 5e-6;
    parameter real gbit1  = 10e-6;
    parameter real gbit2  = 20e-6;
    parameter real gbit3  = 40e-6;
    parameter real gbit4  = 80e-6;
    parameter real kloss  = 0.0      from [0:inf);
    parameter real vloss  = 0.6;
    parameter real itail0 = 1.093e-3 from [0:inf);
    parameter real itail1 = 1.193e-3 from [0:inf);
    parameter real itail2 = 1.292e-3 from [0:inf);
    parameter real itail3 = 1.391e-3 from [0:inf);
    parameter real itail4 = 1.491e-3 from [0:inf);
    parameter real itail5 = 1.59e-3  from [0:inf);
    parameter real itail6 = 1.689e-3 from [0:inf);
    parameter real itail7 = 1.789e-3 from [0:inf);
    parameter real kswing = 1.0      from (0:inf);
    parameter real alim0  = 1.2      from (0:inf);
    parameter real alim1  = 1.0;
    parameter real iref   = 1.0e-4   from [0:inf);
    parameter real ibuf   = 0.23e-3  from [0:inf);
    parameter real kdiv   = 0.0;
    parameter real ioff   = 0.0      from [0:inf);

    // peak detector and comparators: flags against the peak differential
    // swing
    parameter real vlow   = 0.5624   from (0:inf);
    parameter real vhigh  = 0.7408   from (0:inf);

    // start-up, and the state's floor in sleep
    parameter real grow   = 2.9e8    from (0:inf);
    parameter real kick   = 1.0      from [0:inf);
    parameter real rfloor = 1e-6     from (0:1);

    // The state equations are written as currents into a 1 pF scale, so the
    // state nodes swing by 1 V and carry milliamperes, well above abstol
    // and chgtol.
    real cstate, asmooth, bitwidth, rout;

    real bit0, bit1, bit2, bit3, bit4, enable, growth;
    real tail0, tail1, tail2, itail, cfixed, envelope, high, low;
    real vvar, closs, gbank, gcode, alimit, acurrent, amp;
    real theta, weight, vhalf, cvar, cavg, ctank, freq;
    real radius;
    integer k, pass;

    analog begin
        cstate   = 1e-12;
        asmooth  = 0.01;
        bitwidth = 0.02;
        rout     = 10;

        // code bits, smooth thresholds at half supply
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - V(vdd, vss) / 2) / bitwidth));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - V(vdd, vss) / 2) / bitwidth));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - V(vdd, vss) / 2) / bitwidth));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - V(vdd, vss) / 2) / bitwidth));
        bit4 = 0.5 * (1 + tanh((V(b4, vss) - V(vdd, vss) / 2) / bitwidth));
        enable = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / bitwidth));
        tail0 = 0.5 * (1 + tanh((V(a0, vss) - V(vdd, vss) / 2) / bitwidth));
        tail1 = 0.5 * (1 + tanh((V(a1, vss) - V(vdd, vss) / 2) / bitwidth));
        tail2 = 0.5 * (1 + tanh((V(a2, vss) - V(vdd, vss) / 2) / bitwidth));

        // tail current of the code, interpolated between the codes
        itail = (1 - tail2) * ((1 - tail1) * ((1 - tail0) * itail0 + tail0 * itail1)
                    + tail1 * ((1 - tail0) * itail2 + tail0 * itail3))
                + tail2 * ((1 - tail1) * ((1 - tail0) * itail4 + tail0 * itail5)
                    + tail1 * ((1 - tail0) * itail6 + tail0 * itail7));

        // The inductor's series loss seen across the tank is r C / l at
        // resonance, so the loss follows the varactor's capacitance over
        // the swing, and the swing follows the loss. gtank and gbit hold
        // the loss at the small-signal capacitance of the bias vloss.
        vvar  = V(vdd, vtune);
        closs = cdep * vloss
                + cinv1 / 2 * (1 + tanh((vloss - vinv1) / winv1))
                + cinv2 / 2 * (1 + tanh((vloss - vinv2) / winv2));
        gbank = gtank + bit0 * gbit0 + bit1 * gbit1 + bit2 * gbit2
                + bit3 * gbit3 + bit4 * gbit4;
        alimit = alim0 + alim1 * (V(vdd, vss) - 1.2);
        cfixed = cfix + bit0 * cbit0 + bit1 * cbit1 + bit2 * cbit2
                 + bit3 * cbit3 + bit4 * cbit4 + clarge;

        // Each varactor half sees half the differential swing. The weights
        // are the describing-function weight sin^2 at the Chebyshev points
        // and sum to 1.
        cavg = closs;
        amp  = 0;
        for (pass = 1; pass <= `PASSES; pass = pass + 1) begin
            // peak differential swing, current or supply limited
            // series resistance away from rfit adds (r - rfit) C / l
            gcode    = gbank + kloss * (cavg - closs) + (r - rfit) * (cfixed + cavg) / l;
            acurrent = kswing * 2 / `M_PI * itail / gcode;
            amp      = 0.5 * (acurrent + alimit
                       - sqrt((acurrent - alimit) * (acurrent - alimit) + asmooth * asmooth));

            cavg = 0;
            for (k = 1; k <= `POINTS; k = k + 1) begin
                theta  = k * `M_PI / (`POINTS + 1);
                weight = 2.0 / (`POINTS + 1) * sin(theta) * sin(theta);
                vhalf  = vvar + amp / 2 * cos(theta);
                cvar   = cdep * vhalf
                         + cinv1 / 2 * (1 + tanh((vhalf - vinv1) / winv1))
                         + cinv2 / 2 * (1 + tanh((vhalf - vinv2) / winv2));
                cavg   = cavg + weight * cvar;
            end
        end

        // tank capacitance and frequency with the series loss
        ctank = cfixed + cavg;
        freq  = sqrt(1 - r * r * ctank / l) / (2 * `M_PI * sqrt(l * ctank));

        // Quadrature state, kicked as EN rises (EN tied to VDD rises with
        // the supply ramp). Asleep it decays at the growth rate down to the
        // floor, so that a long sleep cannot leave it at exactly zero.
        radius = sqrt(V(x) * V(x) + V(y) * V(y));
        growth = grow * (enable * (1 - radius * radius)
                 - (1 - enable) * (1 - rfloor * rfloor / (radius * radius + 1e-30)));
        I(x) <+ cstate * (ddt(V(x)) + 2 * `M_PI * freq * V(y) - growth * V(x));
        I(y) <+ cstate * (ddt(V(y) - kick * V(en, vss)) - 2 * `M_PI * freq * V(x)
                - growth * V(y));

        // tank nodes around the centre tap
        I(lp, vdd) <+ (V(lp, vdd) - amp / 2 * V(x)) / rout;
        I(ln_, vdd) <+ (V(ln_, vdd) + amp / 2 * V(x)) / rout;

        // Detector flags at full supply levels. The swing is the state's
        // envelope, so the flags see the start-up as the detector does. The
        // 1e-12 under the root keeps its derivative finite at a zero state.
        envelope = amp * sqrt(V(x) * V(x) + V(y) * V(y) + 1e-12);
        high = 0.5 * (1 + tanh((envelope - vhigh) / 1e-3));
        low  = 0.5 * (1 + tanh((vlow - envelope) / 1e-3));
        I(ahi, vss) <+ (V(ahi, vss) - high * V(vdd, vss)) / rout;
        I(alo, vss) <+ (V(alo, vss) - low * V(vdd, vss)) / rout;

        // supply current; asleep, the reference is gated off outside
        I(vdd, vss) <+ enable * (itail + iref + ibuf + kdiv * freq) + (1 - enable) * ioff;
    end

endmodule

`include "constants.vams"
`include "disciplines.vams"

module fll_osc(vctrl, div, phase, gnd);
    input vctrl;
    output div, phase;
    inout gnd;
    electrical vctrl, div, phase, gnd;
    electrical tuned;

    parameter real f0 = 4e9 from (0:inf);
    parameter real v0 = 0.35;
    parameter real kv1 = 1.0;
    parameter real kv2 = 0.0;
    parameter integer mdiv = 16 from [1:inf);
    parameter real vdd = 0.7 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real width = 0.15 from (0:1);
    parameter real tedge = 30e-12 from (0:inf);
    parameter real rout = 100.0 from (0:inf);
    // lag of the ring's bias lines VSN and VSP behind VCTRL, as a single pole
    parameter real tpole = 0.0 from [0:inf);

    real dv, fpoly, ffloor, freq, cycles, angle, slope, sharp, level;
    real place, ahead, behind;

    analog begin
        // the bias lines' pole, then the tuning polynomial
        I(tuned, gnd) <+ V(tuned, gnd) - V(vctrl, gnd) + tpole*ddt(V(tuned, gnd));
        dv = V(tuned, gnd) - v0;
        fpoly = f0*(1.0 + kv1*dv + kv2*dv*dv);

        // A smooth floor at 5 % of f0 keeps the phase advancing where the fitted
        // polynomial would turn negative, far outside the fitted VCTRL range.
        ffloor = 0.05*f0;
        freq = 0.5*(fpoly + ffloor + sqrt((fpoly - ffloor)*(fpoly - ffloor) + 1e-6*f0*f0));

        // The start phase is added outside idt because its initial condition holds only
        // in the operating point and the transient restarts the integral from zero.
        cycles = phase0 + idt(freq, 0.0);

        // The pulse is centred half a width after each multiple of mdiv cycles, so the
        // threshold of the tanh is crossed rising at exactly k*mdiv cycles. The tanh
        // gain follows the frequency to hold the 10-90 % edge time at tedge.
        angle = 2.0*`M_PI*(cycles/mdiv - 0.5*width);
        slope = sin(`M_PI*width)*2.0*`M_PI*freq/mdiv;
        sharp = 2.1972/(tedge*slope);
        level = 0.5*vdd*(1.0 + tanh(sharp*(cos(angle) - cos(`M_PI*width))));

        // The output is a resistive source that ngspice cannot see coming, so the step
        // is bounded to a fraction of the time to the nearest edge of the pulse.
        place = cycles/mdiv - floor(cycles/mdiv);
        ahead = (place < width) ? width - place : 1.0 - place;
        behind = (place < width) ? place : place - width;
        $bound_step(max(0.25*tedge, 0.4*min(ahead, behind)*mdiv/freq));

        // outputs
        I(div, gnd) <+ (V(div, gnd) - level)/rout;
        V(phase, gnd) <+ cycles;
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module model_osc(vctrl, en, b2, b1, b0, mdiv, speed, divrate, phase, freq, gnd);
    input vctrl, en, b2, b1, b0, mdiv, speed;
    output divrate, phase, freq;
    inout gnd;
    electrical vctrl, en, b2, b1, b0, mdiv, speed, divrate, phase, freq, gnd;
    electrical tuned;

    // tuning of each band at three control levels
    parameter real flow0 = 4.828e9 from (0:inf);
    parameter real flow1 = 4.007e9 from (0:inf);
    parameter real flow2 = 3.309e9 from (0:inf);
    parameter real flow3 = 2.894e9 from (0:inf);
    parameter real flow4 = 2.446e9 from (0:inf);
    parameter real flow5 = 2.211e9 from (0:inf);
    parameter real flow6 = 1.981e9 from (0:inf);
    parameter real flow7 = 1.823e9 from (0:inf);
    parameter real fmid0 = 5.556e9 from (0:inf);
    parameter real fmid1 = 4.639e9 from (0:inf);
    parameter real fmid2 = 3.839e9 from (0:inf);
    parameter real fmid3 = 3.361e9 from (0:inf);
    parameter real fmid4 = 2.839e9 from (0:inf);
    parameter real fmid5 = 2.567e9 from (0:inf);
    parameter real fmid6 = 2.299e9 from (0:inf);
    parameter real fmid7 = 2.116e9 from (0:inf);
    parameter real fhigh0 = 6.394e9 from (0:inf);
    parameter real fhigh1 = 5.371e9 from (0:inf);
    parameter real fhigh2 = 4.453e9 from (0:inf);
    parameter real fhigh3 = 3.904e9 from (0:inf);
    parameter real fhigh4 = 3.296e9 from (0:inf);
    parameter real fhigh5 = 2.98e9 from (0:inf);
    parameter real fhigh6 = 2.669e9 from (0:inf);
    parameter real fhigh7 = 2.455e9 from (0:inf);
    parameter real vlow = 0.20;
    parameter real vhigh = 0.50 from (vlow:inf);
    parameter real vdd = 0.7 from (0:inf);
    parameter real phase0 = 0.0;
    // time constant of the bias lines VSN and VSP, which the ring follows; 0 for none
    parameter real tpole = 0.0 from [0:inf);

    integer code;
    real f1, f2, f3, vmid, span, x, c1, c2, fpoly, ffloor, fosc, on, ratio, rate, cycles;

    analog begin
        // band code
        code = 0;
        if (V(b2, gnd) > 0.5*vdd) code = code + 4;
        if (V(b1, gnd) > 0.5*vdd) code = code + 2;
        if (V(b0, gnd) > 0.5*vdd) code = code + 1;
        if (code == 0) begin
            f1 = flow0; f2 = fmid0; f3 = fhigh0;
        end
        else if (code == 1) begin
            f1 = flow1; f2 = fmid1; f3 = fhigh1;
        end
        else if (code == 2) begin
            f1 = flow2; f2 = fmid2; f3 = fhigh2;
        end
        else if (code == 3) begin
            f1 = flow3; f2 = fmid3; f3 = fhigh3;
        end
        else if (code == 4) begin
            f1 = flow4; f2 = fmid4; f3 = fhigh4;
        end
        else if (code == 5) begin
            f1 = flow5; f2 = fmid5; f3 = fhigh5;
        end
        else if (code == 6) begin
            f1 = flow6; f2 = fmid6; f3 = fhigh6;
        end
        else if (code == 7) begin
            f1 = flow7; f2 = fmid7; f3 = fhigh7;
        end

        // the ring's control after the bias lines' pole
        I(tuned, gnd) <+ V(tuned, gnd) - V(vctrl, gnd) + tpole*ddt(V(tuned, gnd));

        // quadratic through the three points, straight beyond them
        vmid = 0.5*(vlow + vhigh);
        span = 0.5*(vhigh - vlow);
        c1 = 0.5*(f3 - f1)/span;
        c2 = 0.5*(f3 - 2.0*f2 + f1)/(span*span);
        x = V(tuned, gnd) - vmid;
        if (x > span)
            fpoly = f3 + (c1 + 2.0*c2*span)*(x - span);
        else if (x < -span)
            fpoly = f1 + (c1 - 2.0*c2*span)*(x + span);
        else
            fpoly = f2 + c1*x + c2*x*x;

        // soft floor at 5 % of the band's middle
        ffloor = 0.05*f2;
        fosc = 0.5*(fpoly + ffloor + sqrt((fpoly - ffloor)*(fpoly - ffloor) + 1e-6*f2*f2));

        // the ring's speed against its fit, which temperature moves
        fosc = fosc*V(speed, gnd);

        // the divider's ratio comes in as a level; the ring and divider stop with EN
        on = 0.5*(1.0 + tanh(20.0*(V(en, gnd)/vdd - 0.5)));
        ratio = max(V(mdiv, gnd), 1.0);
        rate = on*fosc/ratio;

        // divided cycles for measurement, and the divided rate that drives the divider
        cycles = phase0 + idt(rate, 0.0);
        V(phase, gnd) <+ cycles;
        V(divrate, gnd) <+ rate*1e-9;
        V(freq, gnd) <+ on*fosc*1e-9;
    end
endmodule

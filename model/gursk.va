// gursk behavioural model

`include "constants.vams"
`include "disciplines.vams"

module gursk_model(vin, vout, vref, sel0, sel1, sel2, vdd, vss);
    inout vin, vout, vref, sel0, sel1, sel2, vdd, vss;
    electrical vin, vout, vref, sel0, sel1, sel2, vdd, vss;
    electrical n1, n2, mid1, mid2, line, gx, gout, vf, vm;

    // Reference level
    parameter real vref0 = 1.088 from (0:inf);
    parameter real rref = 57.7e3 from (0:inf);

    // Floating resistors, one side's current at each code
    // Mp2 runs in weak inversion, so a side that carries is has a conductance is / nvt.
    parameter real is0 = 3.0e-6 from (0:inf);
    parameter real is1 = 3.6e-6 from (0:inf);
    parameter real is2 = 4.2e-6 from (0:inf);
    parameter real is3 = 4.8e-6 from (0:inf);
    parameter real is4 = 5.4e-6 from (0:inf);
    parameter real is5 = 6.0e-6 from (0:inf);
    parameter real is6 = 6.6e-6 from (0:inf);
    parameter real is7 = 7.2e-6 from (0:inf);
    parameter real nvt = 39.5e-3 from (0:inf);
    parameter real gt = 0 from [0:inf);
    parameter real gd = 0 from [0:inf);
    parameter real fd = 30e3 from (0:inf);
    parameter real k2 = 0;
    parameter real kcm = 0;
    parameter real kline = 0;
    parameter real ct0 = 0 from [0:inf);
    parameter real ct1 = 0;
    parameter real cs0 = 0 from [0:inf);
    parameter real cs1 = 0;
    parameter real cm0 = 0 from [0:inf);
    parameter real cm1 = 0;

    // Capacitors and node loads of the top level
    parameter real c1 = 10e-12 from (0:inf);
    parameter real c2 = 9.5e-12 from (0:inf);
    parameter real cvin = 0 from [0:inf);
    parameter real cn1 = 0 from [0:inf);
    parameter real cn2 = 0 from [0:inf);
    parameter real cgout = 0 from [0:inf);
    parameter real cvf = 0 from [0:inf);
    parameter real cvm = 0 from [0:inf);
    parameter real cvout = 0 from [0:inf);

    // Output section, two RC poles from the follower to the pin
    // cvm and cvout hold the section's capacitors.
    parameter real rout1 = 1.5e3 from (0:inf);
    parameter real rout2 = 2.5e3 from (0:inf);

    // Gain stage, open-circuit transfer about its input level, held softly under top
    // a1 is the polynomial's slope. The knee takes a1 / (1 + exp(-top / wtop)) at zero.
    parameter real vin0 = 1.088;
    parameter real gout0 = 1.39;
    parameter real a1 = 1.6;
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real a4 = 0;
    parameter real a5 = 0;
    parameter real top = 1.0 from (0:inf);
    parameter real wtop = 0.05 from (0:inf);
    parameter real fx = 100e6 from (0:inf);
    parameter real rg = 8.7e3 from (0:inf);
    parameter real cg = 0 from [0:inf);
    parameter real cin = 0 from [0:inf);

    // Follower
    parameter real vout0 = 2.06;
    parameter real b1 = 0.99;
    parameter real b2 = 0;
    parameter real b3 = 0;
    parameter real b4 = 0;
    parameter real b5 = 0;
    parameter real gof = 1.7e-3 from (0:inf);
    parameter real cgs = 0 from [0:inf);
    parameter real co = 0 from [0:inf);

    real code, side, ct, cs, cm, mean, m1, m2, x, y, stage, follower;

    analog begin
        // Code from the select pins
        code = (V(sel0, vss) > 0.5 * V(vdd, vss) ? 1 : 0)
             + (V(sel1, vss) > 0.5 * V(vdd, vss) ? 2 : 0)
             + (V(sel2, vss) > 0.5 * V(vdd, vss) ? 4 : 0);
        case (code)
            0: side = is0;
            1: side = is1;
            2: side = is2;
            3: side = is3;
            4: side = is4;
            5: side = is5;
            6: side = is6;
            default: side = is7;
        endcase
        ct = ct0 + ct1 * code;
        cs = cs0 + cs1 * code;
        cm = cm0 + cm1 * code;

        // Reference output
        I(vref, vss) <+ (V(vref, vss) - vref0) / rref;

        // Shared bias lines
        // Mp1 and Mn3 couple the terminals' mean level onto vbpr and vbn. Above the corner fd
        // the two lines no longer move together, and every unit's current moves by gd a terminal.
        mean = (V(vin, vss) + 2 * V(n1, vss) + V(n2, vss)) / 4 - vref0;
        I(line, vss) <+ V(line, vss) + ddt(V(line, vss) - mean) / (`M_TWO_PI * fd);
        I(vin, vss) <+ gd * V(line, vss);
        I(n1, vss) <+ 2 * gd * V(line, vss);
        I(n2, vss) <+ gd * V(line, vss);

        // Second-order current of the terminals' common level
        I(vin, vss) <+ k2 * pow(V(vin, vss) - vref0, 2);
        I(n1, vss) <+ 2 * k2 * pow(V(n1, vss) - vref0, 2);
        I(n2, vss) <+ k2 * pow(V(n2, vss) - vref0, 2);

        // Unit current against each resistor's common level and the lines
        // The sides mix this movement with the signal across them, which gives most of the
        // filter's second harmonic.
        m1 = 1 + kcm * ((V(vin, vss) + V(n1, vss)) / 2 - vref0) + kline * V(line, vss);
        m2 = 1 + kcm * ((V(n1, vss) + V(n2, vss)) / 2 - vref0) + kline * V(line, vss);

        // R1 from vin to n1
        // Mp1 feeds each terminal, Mp2 conducts to mid, and Mn3 sinks both sides' current.
        // mid sits at the terminals' level here, not Mp2's source-gate drop below them, which
        // no port sees and which would start the operating point with the sides cut off.
        I(vss, vin) <+ side * m1;
        I(vss, n1) <+ side * m1;
        I(vin, mid1) <+ side * m1 * limexp(V(vin, mid1) / nvt);
        I(n1, mid1) <+ side * m1 * limexp(V(n1, mid1) / nvt);
        I(mid1, vss) <+ 2 * side * m1;
        I(vin, mid1) <+ ddt(cs * V(vin, mid1));
        I(n1, mid1) <+ ddt(cs * V(n1, mid1));
        I(mid1, vss) <+ ddt(cm * V(mid1, vss));
        I(vin, vss) <+ gt * (V(vin, vss) - vref0) + ddt(ct * V(vin, vss));
        I(n1, vss) <+ gt * (V(n1, vss) - vref0) + ddt(ct * V(n1, vss));

        // R2 from n1 to n2
        I(vss, n1) <+ side * m2;
        I(vss, n2) <+ side * m2;
        I(n1, mid2) <+ side * m2 * limexp(V(n1, mid2) / nvt);
        I(n2, mid2) <+ side * m2 * limexp(V(n2, mid2) / nvt);
        I(mid2, vss) <+ 2 * side * m2;
        I(n1, mid2) <+ ddt(cs * V(n1, mid2));
        I(n2, mid2) <+ ddt(cs * V(n2, mid2));
        I(mid2, vss) <+ ddt(cm * V(mid2, vss));
        I(n1, vss) <+ gt * (V(n1, vss) - vref0) + ddt(ct * V(n1, vss));
        I(n2, vss) <+ gt * (V(n2, vss) - vref0) + ddt(ct * V(n2, vss));

        // C1 to the follower, C2 and the node loads to vss
        I(n1, vf) <+ ddt(c1 * V(n1, vf));
        I(n2, vss) <+ ddt(c2 * V(n2, vss));
        I(vin, vss) <+ ddt(cvin * V(vin, vss));
        I(n1, vss) <+ ddt(cn1 * V(n1, vss));
        I(n2, vss) <+ ddt(cn2 * V(n2, vss));
        I(gout, vss) <+ ddt(cgout * V(gout, vss));
        I(vf, vss) <+ ddt(cvf * V(vf, vss));
        I(vm, vss) <+ ddt(cvm * V(vm, vss));
        I(vout, vss) <+ ddt(cvout * V(vout, vss));

        // Output section
        I(vf, vm) <+ V(vf, vm) / rout1;
        I(vm, vout) <+ V(vm, vout) / rout2;

        // Gain stage, its inner pole and its output resistance
        x = V(n2, vss) - vin0;
        stage = a1 * x + a2 * pow(x, 2) + a3 * pow(x, 3) + a4 * pow(x, 4) + a5 * pow(x, 5);
        stage = stage - wtop * (ln(1 + limexp((stage - top) / wtop)) - ln(1 + exp(-top / wtop)));
        I(n2, vss) <+ ddt(cin * V(n2, vss));
        I(gx, vss) <+ V(gx, vss) - stage + ddt(V(gx, vss)) / (`M_TWO_PI * fx);
        I(gout, vss) <+ (V(gout, vss) - gout0 - V(gx, vss)) / rg + ddt(cg * V(gout, vss));

        // Follower, open-circuit transfer behind its output conductance
        y = V(gout, vss) - gout0;
        follower = b1 * y + b2 * pow(y, 2) + b3 * pow(y, 3) + b4 * pow(y, 4) + b5 * pow(y, 5);
        I(vf, vss) <+ (V(vf, vss) - vout0 - follower) * gof + ddt(co * V(vf, vss));
        I(gout, vf) <+ ddt(cgs * V(gout, vf));
    end
endmodule

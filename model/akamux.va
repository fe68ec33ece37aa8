`include "constants.vams"
`include "disciplines.vams"

// smooth logic level, 0 to 1 around the threshold
`define HIGH(v, threshold, width) (0.5 * (1.0 + tanh(((v) - (threshold)) / (width))))

module akamux_buffer(inp, inn, out, enable, trim0, trim1, trim2, trim3, trim4, trim5,
                     vdd_core, vddio, vss);
    inout inp, inn, out, enable, trim0, trim1, trim2, trim3, trim4, trim5, vdd_core, vddio, vss;
    electrical inp, inn, out, enable, trim0, trim1, trim2, trim3, trim4, trim5, vdd_core, vddio, vss;
    electrical gate;

    parameter real gm1 = 115e-6 from (0:inf);       // S, input pair
    parameter real isr_rise = 18e-6 from (0:inf);   // A, tail current that slews a rising step
    parameter real isr_fall = 18e-6 from (0:inf);   // A, tail current that slews a falling step
    parameter real cc = 3.7e-12 from (0:inf);       // F, Miller capacitance
    parameter real a0 = 1e4 from (1:inf);           // open-loop DC gain
    parameter real gm2 = 1e-3 from (0:inf);         // S, output stage
    parameter real rout = 100e3 from (0:inf);       // Ohm, output stage
    parameter real cgate = 1e-12 from (0:inf);      // F, output gate node, sets the second pole
    parameter real imax = 1e-3 from (0:inf);        // A, output drive
    parameter real cin = 0.1e-12 from [0:inf);      // F, input to vss
    parameter real cwell = 0.4e-12 from [0:inf);    // F, input to vddio
    parameter real cout = 1e-12 from [0:inf);       // F, pad to vss, output and ESD devices, wiring
    parameter real csupply = 0.3e-12 from [0:inf);  // F, pad to vddio, output and ESD devices
    parameter real gleak = 1e-12 from [0:inf);      // S, pad in power-down
    parameter real vos = 0.0;                       // V, input offset at trim code 32
    parameter real lsb = 0.25e-3 from [0:inf);      // V, trim step
    parameter real ksupply = 3e-4;                  // V/V, input-referred DC supply sensitivity
    parameter real vdd0 = 3.3 from (0:inf);         // V, supply at which vos holds
    parameter real vlogic = 0.02 from (0:inf);      // V, width of the logic thresholds
    parameter real vcore_min = 0.7 from (0:inf);    // V, core-supply detector threshold

    real core, en, code, vd, isr, r1;

    analog begin
        core = `HIGH(V(vdd_core, vss), vcore_min, vlogic);
        en = core * `HIGH(V(enable, vss), 0.5 * V(vdd_core, vss), vlogic);

        // offset binary, code 32 is zero correction, a higher code lowers the offset
        code = `HIGH(V(trim0, vss), 0.5 * V(vdd_core, vss), vlogic)
             + 2 * `HIGH(V(trim1, vss), 0.5 * V(vdd_core, vss), vlogic)
             + 4 * `HIGH(V(trim2, vss), 0.5 * V(vdd_core, vss), vlogic)
             + 8 * `HIGH(V(trim3, vss), 0.5 * V(vdd_core, vss), vlogic)
             + 16 * `HIGH(V(trim4, vss), 0.5 * V(vdd_core, vss), vlogic)
             + 32 * `HIGH(V(trim5, vss), 0.5 * V(vdd_core, vss), vlogic);
        vd = V(inp, inn) + vos - lsb * (code - 32) + ksupply * (V(vddio, vss) - vdd0);

        // input pair, slewing at the tail current
        // Both branches have slope gm1 and no curvature at vd = 0, so the pair's current stays
        // smooth where the slewing current changes.
        isr = vd > 0 ? isr_rise : isr_fall;
        I(gate, vss) <+ en * isr * tanh(gm1 * vd / isr);

        // first stage load and cascode Miller integrator
        r1 = a0 / (gm1 * gm2 * rout);
        I(gate, vss) <+ V(gate, vss) / r1 + ddt(cgate * V(gate, vss));
        I(gate, vss) <+ -ddt(cc * V(out, vss));
        I(out, vss) <+ ddt(cc * V(out, vss));

        // inverting class-AB output stage, high impedance in power-down
        I(out, vss) <+ en * (imax * tanh(gm2 * V(gate, vss) / imax) + V(out, vss) / rout);
        I(out, vss) <+ ddt(cout * V(out, vss)) + gleak * V(out, vss);
        I(out, vddio) <+ ddt(csupply * V(out, vddio));

        // input capacitance, part of it to the pair's well
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inp, vddio) <+ ddt(cwell * V(inp, vddio));
    end
endmodule

module akamux_mux(in0, in1, in2, in3, in4, in5, in6, in7, out,
                  ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, enable, vdd_core, vss);
    inout in0, in1, in2, in3, in4, in5, in6, in7, out;
    inout ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, enable, vdd_core, vss;
    electrical in0, in1, in2, in3, in4, in5, in6, in7, out;
    electrical ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, enable, vdd_core, vss;

    parameter real ron = 3e3 from (0:inf);          // Ohm, channel on
    parameter real roff = 1e12 from (0:inf);        // Ohm, channel off
    parameter real cin = 0.3e-12 from [0:inf);      // F, each input to vss
    parameter real cout = 1e-12 from [0:inf);       // F, output bus to vss
    parameter real coff = 1e-17 from [0:inf);       // F, each input to the output
    parameter real vlogic = 0.02 from (0:inf);      // V, width of the logic thresholds
    parameter real vcore_min = 0.7 from (0:inf);    // V, core-supply detector threshold

    real en, half;

    analog begin
        half = 0.5 * V(vdd_core, vss);
        en = `HIGH(V(vdd_core, vss), vcore_min, vlogic) * `HIGH(V(enable, vss), half, vlogic);

        // channel conductance
        I(in0, out) <+ V(in0, out) * (en * `HIGH(V(ch0, vss), half, vlogic) / ron + 1 / roff);
        I(in1, out) <+ V(in1, out) * (en * `HIGH(V(ch1, vss), half, vlogic) / ron + 1 / roff);
        I(in2, out) <+ V(in2, out) * (en * `HIGH(V(ch2, vss), half, vlogic) / ron + 1 / roff);
        I(in3, out) <+ V(in3, out) * (en * `HIGH(V(ch3, vss), half, vlogic) / ron + 1 / roff);
        I(in4, out) <+ V(in4, out) * (en * `HIGH(V(ch4, vss), half, vlogic) / ron + 1 / roff);
        I(in5, out) <+ V(in5, out) * (en * `HIGH(V(ch5, vss), half, vlogic) / ron + 1 / roff);
        I(in6, out) <+ V(in6, out) * (en * `HIGH(V(ch6, vss), half, vlogic) / ron + 1 / roff);
        I(in7, out) <+ V(in7, out) * (en * `HIGH(V(ch7, vss), half, vlogic) / ron + 1 / roff);

        // node capacitances and off coupling
        I(in0, vss) <+ ddt(cin * V(in0, vss));
        I(in1, vss) <+ ddt(cin * V(in1, vss));
        I(in2, vss) <+ ddt(cin * V(in2, vss));
        I(in3, vss) <+ ddt(cin * V(in3, vss));
        I(in4, vss) <+ ddt(cin * V(in4, vss));
        I(in5, vss) <+ ddt(cin * V(in5, vss));
        I(in6, vss) <+ ddt(cin * V(in6, vss));
        I(in7, vss) <+ ddt(cin * V(in7, vss));
        I(in0, out) <+ ddt(coff * V(in0, out));
        I(in1, out) <+ ddt(coff * V(in1, out));
        I(in2, out) <+ ddt(coff * V(in2, out));
        I(in3, out) <+ ddt(coff * V(in3, out));
        I(in4, out) <+ ddt(coff * V(in4, out));
        I(in5, out) <+ ddt(coff * V(in5, out));
        I(in6, out) <+ ddt(coff * V(in6, out));
        I(in7, out) <+ ddt(coff * V(in7, out));
        I(out, vss) <+ ddt(cout * V(out, vss));
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module vco_table(vdd27, vss, vc, ib_dac, ib_v2i, b0, b1, b2, b3, op, on);
    inout vdd27, vss, vc, ib_dac, ib_v2i, b0, b1, b2, b3, op, on;
    electrical vdd27, vss, vc, ib_dac, ib_v2i, b0, b1, b2, b3, op, on;

    // band table
    parameter real f0 = 1.55e9 from (0:inf);
    parameter real fstep = 125e6 from [0:inf);
    parameter real kvco = 500e6 from [0:inf);
    parameter real vc0 = 0.35;
    parameter real fmin = 0.3e9 from (0:inf);
    parameter real vdd12 = 1.2 from (0:inf);

    // output levels
    parameter real vcm = 1.5;
    parameter real swing = 0.3 from [0:inf);
    parameter real sharpness = 2.5 from (0:inf);

    // start phase in cycles, so the first rising crossing comes after 0.75 of a period
    parameter real phase0 = 0.25;
    parameter real steps = 50 from [4:inf);

    // supply and bias loads
    parameter real idd = 8e-3 from [0:inf);
    parameter real rbias = 70e3 from (0:inf);

    real band, freq, phase, shape;

    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 0.5 * (1 + tanh((v - threshold) / 0.02));
    endfunction

    analog begin
        band = level(V(b0, vss), vdd12 / 2) + 2 * level(V(b1, vss), vdd12 / 2)
             + 4 * level(V(b2, vss), vdd12 / 2) + 8 * level(V(b3, vss), vdd12 / 2);
        freq = max(f0 + fstep * band + kvco * (V(vc, vss) - vc0), fmin);

        phase = idt(freq, 0) + phase0;
        $bound_step(1 / (steps * freq));
        shape = tanh(sharpness * sin(2 * `M_PI * phase)) / tanh(sharpness);

        V(op, vss) <+ vcm + 0.5 * swing * shape;
        V(on, vss) <+ vcm - 0.5 * swing * shape;

        I(vdd27, vss) <+ idd;
        I(ib_dac, vss) <+ V(ib_dac, vss) / rbias;
        I(ib_v2i, vss) <+ V(ib_v2i, vss) / rbias;
    end
endmodule

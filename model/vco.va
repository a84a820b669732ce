`include "constants.vams"
`include "disciplines.vams"

module oscillator(vdd27, vss, vc, b3, b2, b1, b0, step, watch, pout, out, cycles);
    inout vdd27, vss, vc, b3, b2, b1, b0, step, watch, pout, out, cycles;
    electrical vdd27, vss, vc, b3, b2, b1, b0, step, watch, pout, out, cycles;

    // band table: frequency, gain and curvature of each band at vc_mid
    parameter real f00 = 0 from [0:inf), k00 = 0, c00 = 0;
    parameter real f01 = 0 from [0:inf), k01 = 0, c01 = 0;
    parameter real f02 = 0 from [0:inf), k02 = 0, c02 = 0;
    parameter real f03 = 0 from [0:inf), k03 = 0, c03 = 0;
    parameter real f04 = 0 from [0:inf), k04 = 0, c04 = 0;
    parameter real f05 = 0 from [0:inf), k05 = 0, c05 = 0;
    parameter real f06 = 0 from [0:inf), k06 = 0, c06 = 0;
    parameter real f07 = 0 from [0:inf), k07 = 0, c07 = 0;
    parameter real f08 = 0 from [0:inf), k08 = 0, c08 = 0;
    parameter real f09 = 0 from [0:inf), k09 = 0, c09 = 0;
    parameter real f10 = 0 from [0:inf), k10 = 0, c10 = 0;
    parameter real f11 = 0 from [0:inf), k11 = 0, c11 = 0;
    parameter real f12 = 0 from [0:inf), k12 = 0, c12 = 0;
    parameter real f13 = 0 from [0:inf), k13 = 0, c13 = 0;
    parameter real f14 = 0 from [0:inf), k14 = 0, c14 = 0;
    parameter real f15 = 0 from [0:inf), k15 = 0, c15 = 0;

    // the table holds between vc_low and vc_high and runs on at its end slopes outside
    parameter real vc_low = 0.35;
    parameter real vc_mid = 0.6;
    parameter real vc_high = 0.85;

    // output buffer duty cycle, and its change per GHz
    parameter real duty = 0.5 from (0:1);
    parameter real duty_slope = 0;

    parameter real vdd = 1.2 from (0:inf);
    parameter real idd = 0 from [0:inf);
    parameter real vdd27_run = 2.2;

    // time steps: points a prescaler cycle, the step at a watched prescaler edge,
    // approach, the share of the time left to that edge taken in one step, and the
    // step while step ramps; from fine_from on 50 points an oscillator cycle for the
    // output
    parameter real points = 5 from [2:inf);
    parameter real edge_step = 2e-12 from (0:inf);
    parameter real approach = 0.3 from (0:1);
    parameter real ramp_step = 10e-12 from (0:inf);
    parameter real fine_from = 1 from [0:inf);

    real u, clamped, running, band_f, freq, freq_pout, phase, phase_pout, stepping;
    real angle, to_edge, bound, high;
    real l0, l1, l2, l3;

    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 0.5 * (1 + tanh((v - threshold) / 0.02));
    endfunction

    // weight of one band code from the four bit levels
    analog function real weight;
        input code, x0, x1, x2, x3;
        integer code;
        real x0, x1, x2, x3;
        weight = ((code % 2) >= 1 ? x0 : 1 - x0)
               * ((code % 4) >= 2 ? x1 : 1 - x1)
               * ((code % 8) >= 4 ? x2 : 1 - x2)
               * (code >= 8 ? x3 : 1 - x3);
    endfunction

    // one row of the table, continued on its end slopes beyond the fitted range
    analog function real row;
        input f, k, c, u, beyond;
        real f, k, c, u, beyond;
        row = f + k * u + c * u * u + (k + 2 * c * u) * beyond;
    endfunction

    analog begin
        l0 = level(V(b0, vss), vdd / 2);
        l1 = level(V(b1, vss), vdd / 2);
        l2 = level(V(b2, vss), vdd / 2);
        l3 = level(V(b3, vss), vdd / 2);
        clamped = min(max(V(vc, vss), vc_low), vc_high);
        u = clamped - vc_mid;

        band_f = weight(0, l0, l1, l2, l3) * row(f00, k00, c00, u, V(vc, vss) - clamped)
               + weight(1, l0, l1, l2, l3) * row(f01, k01, c01, u, V(vc, vss) - clamped)
               + weight(2, l0, l1, l2, l3) * row(f02, k02, c02, u, V(vc, vss) - clamped)
               + weight(3, l0, l1, l2, l3) * row(f03, k03, c03, u, V(vc, vss) - clamped)
               + weight(4, l0, l1, l2, l3) * row(f04, k04, c04, u, V(vc, vss) - clamped)
               + weight(5, l0, l1, l2, l3) * row(f05, k05, c05, u, V(vc, vss) - clamped)
               + weight(6, l0, l1, l2, l3) * row(f06, k06, c06, u, V(vc, vss) - clamped)
               + weight(7, l0, l1, l2, l3) * row(f07, k07, c07, u, V(vc, vss) - clamped)
               + weight(8, l0, l1, l2, l3) * row(f08, k08, c08, u, V(vc, vss) - clamped)
               + weight(9, l0, l1, l2, l3) * row(f09, k09, c09, u, V(vc, vss) - clamped)
               + weight(10, l0, l1, l2, l3) * row(f10, k10, c10, u, V(vc, vss) - clamped)
               + weight(11, l0, l1, l2, l3) * row(f11, k11, c11, u, V(vc, vss) - clamped)
               + weight(12, l0, l1, l2, l3) * row(f12, k12, c12, u, V(vc, vss) - clamped)
               + weight(13, l0, l1, l2, l3) * row(f13, k13, c13, u, V(vc, vss) - clamped)
               + weight(14, l0, l1, l2, l3) * row(f14, k14, c14, u, V(vc, vss) - clamped)
               + weight(15, l0, l1, l2, l3) * row(f15, k15, c15, u, V(vc, vss) - clamped);

        // a band left out of the table, or a ring without its supply, does not run
        running = level(V(vdd27, vss), vdd27_run);
        freq = running * max(band_f, 0);

        // phase in oscillator cycles, and in prescaler cycles, which run at a fifth of
        // the oscillator while step is high. The rate is linear in step's level, so a ramp
        // of step counts as a switch at its middle.
        stepping = min(max(V(step, vss) / vdd, 0), 1);
        freq_pout = freq * (0.25 - 0.05 * stepping);
        phase = idt(freq, 0);
        phase_pout = idt(freq_pout, 0);

        V(cycles, vss) <+ phase;
        V(pout, vss) <+ 0.5 * vdd * (1 + tanh(8 * sin(2 * `M_PI * phase_pout)) / tanh(8));
        high = duty + duty_slope * (freq / 1e9 - 2.5);
        V(out, vss) <+ 0.5 * vdd * (1 + tanh(8 * (sin(2 * `M_PI * phase) - cos(`M_PI * high))));
        I(vdd27, vss) <+ idd * running;

        // steps shrink towards a watched rising edge of the prescaler, one that
        // launches fdiv or moves step, so the divider sees it within edge_step
        angle = atan2(sin(2 * `M_PI * phase_pout), cos(2 * `M_PI * phase_pout));
        to_edge = ((angle >= 0 ? 2 * `M_PI : 0) - angle) / (2 * `M_PI * max(freq_pout, 1e6));
        bound = 1 / (points * max(freq_pout, 1e6));
        if (V(watch, vss) > vdd / 2)
            bound = max(edge_step, min(bound, approach * to_edge));
        if (stepping > 1e-6 && stepping < 1 - 1e-6)
            bound = min(bound, ramp_step);
        if ($abstime >= fine_from)
            bound = min(bound, 1 / (50 * max(freq, 1e6)));
        $bound_step(bound);
    end
endmodule

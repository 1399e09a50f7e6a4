// Real-number model of the dulbq switched-capacitor biquad.
`timescale 1ns/1ps

module dulbq_model #(
    parameter real CI1 = 9.0,            // capacitors in units
    parameter real CA  = 4.0,
    parameter real CB  = 4.0,
    parameter real CD  = 5.0,
    parameter real CI2 = 11.0,
    parameter real CC  = 3.0,
    parameter real CUNIT = 248.65e-15,   // F
    parameter real CPAR = 0.1e-12,       // each summing node, F
    parameter real IBIAS_WIDE = 10e-6,   // op-amp bias at code 1000, A
    parameter real NARROW_RATIO = 0.25,
    parameter real TRIM_STEP = 0.037,    // share of R per code step
    parameter real CURRENT_EXPONENT = 1.2,
    parameter real A0_DB = 74.0,
    parameter real A0_LOW_DB = A0_DB,    // output 0.25 V below VCM
    parameter real A0_HIGH_DB = A0_DB,   // output 0.25 V above VCM
    parameter real GBW_HZ = 40e6,        // loaded, at code 1000 in mode REF_NARROW
    parameter real GBW2_HZ = GBW_HZ,     // integrator 2's op-amp with its own load, likewise
    parameter real SLEW_V_PER_S = 25e6,  // at code 1000 in mode REF_NARROW
    parameter real NOISE_V_RTHZ = 25e-9, // op-amp input-referred thermal noise, estimated by .noise
    parameter real FLICKER_V2 = 0.0,     // op-amp input flicker density times f, V^2, from .noise
    parameter integer REF_NARROW = 0,
    parameter real GAP_S = 4e-9,         // non-overlap between the phases
    parameter real TEMP_C = 27.0,
    parameter integer NOISE = 0,
    parameter integer SEED = 1
) (
    input  logic       clk,              // phase 1 while high
    input  logic       narrow,
    input  logic [3:0] trim,
    input  real        vin,
    input  real        vcm,
    output real        vout              // valid at the end of phase 2
);

    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;

    // BIAS SEEN BY THE OP-AMPS
    // GBW and slew follow the bias current, scaled from the figures given at code 1000.
    function automatic real bias_law(input logic mode, input logic [3:0] code);
        return IBIAS_WIDE * (mode ? NARROW_RATIO : 1.0)
               * (1.0 + TRIM_STEP * ($itor(code) - 8.0)) ** (-CURRENT_EXPONENT);
    endfunction

    real ibias_a;
    real gbw_hz;
    real gbw2_hz;
    real slew_v_per_s;

    assign ibias_a = bias_law(narrow, trim);
    assign gbw_hz = GBW_HZ * ibias_a / bias_law(REF_NARROW[0], 4'b1000);
    assign gbw2_hz = GBW2_HZ * ibias_a / bias_law(REF_NARROW[0], 4'b1000);
    assign slew_v_per_s = SLEW_V_PER_S * ibias_a / bias_law(REF_NARROW[0], 4'b1000);

    // CAPACITORS AND FEEDBACK FACTORS
    localparam real ci1 = CI1 * CUNIT;
    localparam real ca  = CA * CUNIT;
    localparam real cb  = CB * CUNIT;
    localparam real cd  = CD * CUNIT;
    localparam real ci2 = CI2 * CUNIT;
    localparam real cc  = CC * CUNIT;
    // FINITE GAIN
    // 1/A0 follows the output swing as a parabola through the three measured points, which is
    // the model's only distortion.
    localparam real g_mid = 10.0 ** (-A0_DB / 20.0);
    localparam real g_low = 10.0 ** (-A0_LOW_DB / 20.0);
    localparam real g_high = 10.0 ** (-A0_HIGH_DB / 20.0);
    localparam real SWING = 0.25;

    function automatic real g(input real y);
        return g_mid + (g_high - g_low) / (2.0 * SWING) * y
               + (g_high + g_low - 2.0 * g_mid) / (2.0 * SWING * SWING) * y * y;
    endfunction

    localparam real beta1 = (ci1 + cd) / (ci1 + cd + ca + cb + CPAR);
    localparam real beta2 = ci2 / (ci2 + cc + CPAR);
    localparam real beta2_hold = ci2 / (ci2 + CPAR);

    // NOISE
    integer seed = SEED;
    real kt;

    initial kt = BOLTZMANN * (TEMP_C + 273.15);

    // Box-Muller on the seeded $random, because Icarus's $dist_normal returns integers.
    function real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = $unsigned($random(seed)) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // kT/C of a switched capacitor as charge, once at its sampling and once at its transfer.
    function real ktc_charge(input real c);
        if (NOISE == 0) return 0.0;
        return $sqrt(kt * c) * (gaussian() + gaussian());
    endfunction

    // FLICKER
    // Each op-amp's input flicker is a sum of first-order sections two to a decade, from below the
    // longest record's lowest bin up to a quarter of fs, each carrying the power of its half
    // decade. They advance once a clock period, and their sum acts as a slowly moving input offset.
    localparam integer SECTIONS = 10;
    localparam real LOWEST_SHARE = 1.0 / 131072.0;
    real flicker1[SECTIONS];
    real flicker2[SECTIONS];
    real e1 = 0.0;
    real e2 = 0.0;
    bit flicker_started = 0;

    task automatic advance_flicker(input real fs);
        real corner, a, sigma;
        if (NOISE == 0 || FLICKER_V2 <= 0.0) return;
        sigma = $sqrt(FLICKER_V2 * $ln(10.0) / 2.0);
        e1 = 0.0;
        e2 = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            corner = fs * LOWEST_SHARE * 10.0 ** (k / 2.0);
            a = $exp(-2.0 * PI * corner / fs);
            if (!flicker_started) begin
                flicker1[k] = sigma * gaussian();
                flicker2[k] = sigma * gaussian();
            end else begin
                flicker1[k] = a * flicker1[k] + $sqrt(1.0 - a * a) * sigma * gaussian();
                flicker2[k] = a * flicker2[k] + $sqrt(1.0 - a * a) * sigma * gaussian();
            end
            e1 += flicker1[k];
            e2 += flicker2[k];
        end
        flicker_started = 1;
    endtask

    // Op-amp thermal noise at the output, sampled at the end of a phase with feedback factor beta.
    function real opamp_noise(input real beta, input real gbw);
        if (NOISE == 0) return 0.0;
        return NOISE_V_RTHZ * $sqrt(PI * gbw / (2.0 * beta)) * gaussian();
    endfunction

    // SETTLING
    // Slews while the step exceeds slew times tau, then settles with the single pole of beta GBW.
    function automatic real settle(input real start, input real target, input real beta, input real gbw,
                                   input real t);
        real tau, step, size, direction, linear, t_slew;
        tau = 1.0 / (2.0 * PI * beta * gbw);
        step = target - start;
        size = step < 0.0 ? -step : step;
        direction = step < 0.0 ? -1.0 : 1.0;
        linear = slew_v_per_s * tau;
        if (size <= linear) return target - step * $exp(-t / tau);
        t_slew = (size - linear) / slew_v_per_s;
        if (t < t_slew) return start + direction * slew_v_per_s * t;
        return target - direction * linear * $exp(-(t - t_slew) / tau);
    endfunction

    // Charge held by an integrator's summing node while its output rests at y.
    function automatic real held_charge(input real ci, input real y);
        return (ci + g(y) * (ci + CPAR)) * y;
    endfunction

    // Output that balances charge q when the summing node carries g(y) y on the capacitors
    // total; two fixed-point steps, because g changes little over the swing.
    function automatic real balance(input real q, input real cf, input real total);
        real y;
        y = q / (cf + g_mid * total);
        repeat (2) y = q / (cf + g(y) * total);
        return y;
    endfunction

    // CHARGE TRANSFER
    // Voltages are taken from VCM. y1 and y2 are the held outputs, which keep the share (1 - beta)
    // of an error left at the end of the transfer: the rest stays on the input capacitors.
    real y1 = 0.0;
    real y2 = 0.0;
    real v1 = 0.0;                       // integrator 1 at the end of phase 1, as cc samples it
    real phase_s = 0.0;
    realtime last_rise = -1.0;

    initial vout = 0.0;

    always @(posedge clk) begin : phase1
        real u, seen_out, target, q_noise, v_end;
        if (last_rise >= 0.0) begin
            phase_s = ($realtime - last_rise) * 1e-9 / 2.0 - GAP_S;
            advance_flicker(1e9 / ($realtime - last_rise));
        end
        last_rise = $realtime;

        u = vin - vcm;
        seen_out = y2 + opamp_noise(beta2_hold, gbw2_hz);
        q_noise = ktc_charge(ca) + ktc_charge(cb) + ktc_charge(cd);
        target = balance(held_charge(ci1, y1) + ca * u - cb * seen_out + q_noise + (ca + cb + cd) * e1,
                         ci1 + cd, ci1 + cd + ca + cb + CPAR);
        v_end = (phase_s > 0.0 ? settle(y1, target, beta1, gbw_hz, phase_s) : target) + opamp_noise(beta1, gbw_hz);
        v1 = v_end;
        y1 = target + (1.0 - beta1) * (v_end - target);
    end

    always @(negedge clk) begin : phase2
        real target, q_noise, v_end;
        q_noise = ktc_charge(cc);
        target = balance(held_charge(ci2, y2) + cc * v1 + q_noise + cc * e2, ci2, ci2 + cc + CPAR);
        v_end = (phase_s > 0.0 ? settle(y2, target, beta2, gbw2_hz, phase_s) : target) + opamp_noise(beta2, gbw2_hz);
        y2 = target + (1.0 - beta2) * (v_end - target);
        vout = vcm + v_end;
    end

endmodule

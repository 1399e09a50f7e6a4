// Real-number model of the dulbq switched-capacitor biquad.
`timescale 1ns/1ps

module dulbq_model #(
    parameter real CI1 = 9.0,            // capacitors in units
    parameter real CA  = 4.0,
    parameter real CB  = 4.0,
    parameter real CD  = 5.0,
    parameter real CI2 = 11.0,
    parameter real CC  = 3.0,
    parameter real IBIAS_WIDE = 10e-6,   // op-amp bias at code 1000, A
    parameter real NARROW_RATIO = 0.25,
    parameter real TRIM_STEP = 0.037,    // share of R per code step
    parameter real CURRENT_EXPONENT = 1.2
) (
    input  logic       clk,              // phase 1 while high
    input  logic       narrow,
    input  logic [3:0] trim,
    input  real        vin,
    input  real        vcm,
    output real        vout              // valid at the end of phase 2
);

    // BIAS SEEN BY THE OP-AMPS
    real resistance_ratio;
    real ibias_a;

    always_comb begin
        resistance_ratio = 1.0 + TRIM_STEP * ($itor(trim) - 8.0);
        ibias_a = IBIAS_WIDE * (narrow ? NARROW_RATIO : 1.0) * resistance_ratio ** (-CURRENT_EXPONENT);
    end

    // CHARGE TRANSFER
    real v1 = 0.0;
    real v2 = 0.0;
    real sample_in = 0.0;

    initial vout = 0.0;

    always @(posedge clk) begin
        v1 = (CI1 * v1 + CA * sample_in - CB * v2) / (CI1 + CD);
    end

    always @(negedge clk) begin
        sample_in = vin - vcm;
        v2 = v2 + CC / CI2 * v1;
        vout = vcm + v2;
    end

endmodule

// SNDR testbench for the model: 2^14 clock periods of a tone near fc/5, with noise.
`timescale 1ns/1ps

module sndr_tb;

    parameter integer NARROW = 0;
    parameter integer BIN = 163;         // tone periods in the record, fs/100.5
    parameter integer RECORD = 16384;
    parameter integer SETTLE = 1024;
    parameter real AMPLITUDE = 0.25;
    parameter real CI1 = 9.0;
    parameter real CA  = 4.0;
    parameter real CB  = 4.0;
    parameter real CD  = 5.0;
    parameter real CI2 = 11.0;
    parameter real CC  = 3.0;
    parameter real CUNIT = 248.65e-15;
    parameter real CPAR = 0.1e-12;
    parameter real A0_DB = 74.0;
    parameter real A0_LOW_DB = A0_DB;
    parameter real A0_HIGH_DB = A0_DB;
    parameter real GBW_HZ = 40e6;
    parameter real SLEW_V_PER_S = 25e6;
    parameter real NOISE_V_RTHZ = 25e-9;
    parameter real FLICKER_V2 = 0.0;
    parameter real TEMP_C = 27.0;
    parameter integer NOISE = 1;
    parameter integer SEED = 1;

    tone_tb #(
        .NARROW(NARROW), .BIN(BIN), .RECORD(RECORD), .SETTLE(SETTLE), .AMPLITUDE(AMPLITUDE),
        .CI1(CI1), .CA(CA), .CB(CB), .CD(CD), .CI2(CI2), .CC(CC), .CUNIT(CUNIT), .CPAR(CPAR),
        .A0_DB(A0_DB), .A0_LOW_DB(A0_LOW_DB), .A0_HIGH_DB(A0_HIGH_DB), .GBW_HZ(GBW_HZ),
        .SLEW_V_PER_S(SLEW_V_PER_S), .NOISE_V_RTHZ(NOISE_V_RTHZ), .FLICKER_V2(FLICKER_V2),
        .TEMP_C(TEMP_C), .NOISE(NOISE), .SEED(SEED)
    ) run ();

endmodule

// Tone testbench for the model: records VIN and VOUT at the end of every phase 2.
`timescale 1ns/1ps

module tone_tb;

    parameter integer NARROW = 0;
    parameter integer BIN = 4;           // whole tone periods in the record
    parameter integer RECORD = 80;       // clock periods recorded
    parameter integer SETTLE = 400;      // clock periods before the record
    parameter real AMPLITUDE = 0.25;     // V, 0.5 Vpp
    parameter real VCM = 0.6;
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
    parameter real GBW2_HZ = GBW_HZ;
    parameter real SLEW_V_PER_S = 25e6;
    parameter real NOISE_V_RTHZ = 25e-9;
    parameter real FLICKER_V2 = 0.0;
    parameter real TEMP_C = 27.0;
    parameter integer NOISE = 0;
    parameter integer SEED = 1;

    localparam real PERIOD_NS = 250.0 * (1 + 3 * NARROW);
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    real vin = VCM;
    real vcm = VCM;
    real vout;

    dulbq_model #(
        .CI1(CI1), .CA(CA), .CB(CB), .CD(CD), .CI2(CI2), .CC(CC), .CUNIT(CUNIT), .CPAR(CPAR),
        .A0_DB(A0_DB), .A0_LOW_DB(A0_LOW_DB), .A0_HIGH_DB(A0_HIGH_DB), .GBW_HZ(GBW_HZ), .GBW2_HZ(GBW2_HZ),
        .SLEW_V_PER_S(SLEW_V_PER_S), .NOISE_V_RTHZ(NOISE_V_RTHZ), .FLICKER_V2(FLICKER_V2),
        .REF_NARROW(NARROW), .TEMP_C(TEMP_C), .NOISE(NOISE), .SEED(SEED)
    ) dut (
        .clk(clk), .narrow(NARROW[0]), .trim(4'b1000), .vin(vin), .vcm(vcm), .vout(vout)
    );

    // CLOCK AND SOURCE
    // The tone is set 1 ns ahead of each end of phase 2 to the value it has at that end.
    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(negedge clk) begin
        #(PERIOD_NS / 2.0 - 1.0);
        vin = VCM + AMPLITUDE * $sin(2.0 * PI * BIN * ($realtime + 1.0) / (RECORD * PERIOD_NS));
    end

    // RECORD
    string path;
    integer out;
    integer count = 0;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "tone_model.txt";
        out = $fopen(path, "w");
        if (out == 0) begin
            $display("tone_tb: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(out, "time vin vout");
    end

    always @(posedge clk) begin
        count = count + 1;
        if (count > SETTLE) $fdisplay(out, "%.6e %.9e %.9e", $realtime * 1e-9, vin, vout);
        if (count == SETTLE + RECORD) begin
            $fclose(out);
            $finish;
        end
    end

endmodule

`timescale 1ns/1ps

module logic_tb;

    // PORT TIMING
    // SDI changes on SCK's falling edge and is taken on the rising one, so it has half a period
    // of setup and hold. CSB leads the first SCK rise by 70 ns and trails the last by 70 ns.
    localparam real SCK_HALF  = 50.0;     // 10 MHz
    localparam real CSB_LEAD  = 20.0;     // CSB fall to the first SDI change
    localparam real CSB_LAG   = 20.0;     // last SCK fall to CSB rise
    localparam real CSB_IDLE  = 200.0;
    localparam real CSB_SHORT = 40.0;     // CSB high between back-to-back frames
    localparam real CLK_HALF  = 125.0;    // 4 MHz filter clock
    localparam real CSB_SETTLE = 10.0;    // CSB rise to the outputs' check, as for the routed netlist

    localparam logic [4:0] RESET_STATE = 5'b0_1000;

    logic clk = 1'b0;
    logic rstb;
    logic sck;
    logic sdi;
    logic csb;
    real  vin = 0.6;
    real  vcm = 0.6;
    real  vout;

    dulbq_top dut (.clk, .rstb, .sck, .sdi, .csb, .vin, .vcm, .vout);

    always #(CLK_HALF) clk = !clk;

    // CHECKS
    int failures = 0;

    task automatic fail(input string name, input string detail);
        $display("FAIL %s: %s", name, detail);
        failures++;
    endtask

    function automatic logic [4:0] state();
        return {dut.narrow, dut.trim};
    endfunction

    task automatic check_state(input string name, input logic [4:0] expected);
        logic [4:0] seen;
        seen = state();
        if ($isunknown(seen))
            fail(name, $sformatf("unknown output narrow,trim = %b", seen));
        else if (seen !== expected)
            fail(name, $sformatf("narrow,trim = %b, expected %b", seen, expected));
    endtask

    // PORT DRIVERS
    task automatic clock_bits(input logic [15:0] bits, input int length);
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(SCK_HALF) sck = 1'b1;
            #(SCK_HALF) sck = 1'b0;
        end
    endtask

    // The outputs must hold their value until CSB rises, whatever the frame.
    task automatic frame(input string name, input logic [15:0] bits, input int length,
                         input logic [4:0] expected, input real idle = CSB_IDLE);
        logic [4:0] held;
        held = state();
        csb = 1'b0;
        #(CSB_LEAD);
        clock_bits(bits, length);
        #(CSB_LAG);
        check_state({name, ", before CSB rise"}, held);
        csb = 1'b1;
        #(CSB_SETTLE);
        check_state(name, expected);
        #(idle - CSB_SETTLE);
    endtask

    // RSTB pulses between the bits of one frame, and nothing of that frame may load.
    task automatic reset_in_frame(input string name, input logic [15:0] leading, input int leading_length,
                                  input logic [15:0] trailing, input int trailing_length);
        csb = 1'b0;
        #(CSB_LEAD);
        clock_bits(leading, leading_length);
        #(SCK_HALF) rstb = 1'b0;
        #1;
        check_state({name, ", asserted"}, RESET_STATE);
        #(SCK_HALF - 1.0) rstb = 1'b1;
        #(SCK_HALF);
        clock_bits(trailing, trailing_length);
        #(CSB_LAG) csb = 1'b1;
        #(CSB_SETTLE);
        check_state({name, ", rest of the frame"}, RESET_STATE);
        #(CSB_IDLE);
    endtask

    // BIAS IN THE MODEL
    // The expected figures are the bias targets and the trim ladder's reach, not the model's own
    // parameters: 10 uA wide and 2.5 uA narrow at code 1000, one code step 4 to 5% of the
    // current, and codes 0000 and 1111 able to undo a spread of -18% and +30%.
    localparam real BIAS_WIDE_A = 10e-6;
    localparam real BIAS_NARROW_A = 2.5e-6;

    function automatic bit near(input real value, input real target, input real tolerance);
        return value == value && target != 0.0 && ((value - target) / target) ** 2 <= tolerance ** 2;
    endfunction

    real bias_of[32];
    logic [4:0] write_order[8] = '{5'b0_1000, 5'b1_1000, 5'b0_1001, 5'b0_0111, 5'b0_0000,
                                   5'b0_1111, 5'b0_0011, 5'b1_0011};

    task automatic write_and_measure(input logic [4:0] setting);
        frame($sformatf("model write %b", setting), 16'(setting), 5, setting);
        bias_of[setting] = dut.model.ibias_a;
        if (!(bias_of[setting] > 0.0))
            fail($sformatf("model bias at %b", setting), $sformatf("ibias_a = %g A", bias_of[setting]));
    endtask

    task automatic check_ratio(input string name, input logic [4:0] upper, input logic [4:0] lower,
                               input real expected);
        real ratio;
        ratio = bias_of[upper] / bias_of[lower];
        if (!near(ratio, expected, 1e-9))
            fail(name, $sformatf("ibias_a at %b over %b is %.6f, expected %.6f", upper, lower, ratio, expected));
    endtask

    task automatic check_range(input string name, input logic [4:0] upper, input logic [4:0] lower,
                               input real low, input real high);
        real ratio;
        ratio = bias_of[upper] / bias_of[lower];
        if (!(ratio >= low && ratio <= high))
            fail(name, $sformatf("ibias_a at %b over %b is %.6f, outside %.6f to %.6f",
                                 upper, lower, ratio, low, high));
    endtask

    // GBW AND SLEW
    // benches/logic.tcl defines MODEL_DYNAMICS, as the model carries gbw_hz and slew_v_per_s. Slew
    // must follow the bias current in proportion, and GBW must move with it.
`ifdef MODEL_DYNAMICS
    real gbw_of[32];
    real slew_of[32];

    task automatic measure_dynamics(input logic [4:0] setting);
        gbw_of[setting] = dut.model.gbw_hz;
        slew_of[setting] = dut.model.slew_v_per_s;
        if (!(gbw_of[setting] > 0.0) || !(slew_of[setting] > 0.0))
            fail($sformatf("model dynamics at %b", setting),
                 $sformatf("gbw_hz = %g, slew_v_per_s = %g", gbw_of[setting], slew_of[setting]));
    endtask

    task automatic check_dynamics(input string name, input logic [4:0] upper, input logic [4:0] lower);
        real bias_ratio;
        bias_ratio = bias_of[upper] / bias_of[lower];
        if (!near(slew_of[upper] / slew_of[lower], bias_ratio, 0.02))
            fail(name, $sformatf("slew ratio %.4f against bias ratio %.4f",
                                 slew_of[upper] / slew_of[lower], bias_ratio));
        if ((gbw_of[upper] - gbw_of[lower]) * (bias_ratio - 1.0) <= 0.0)
            fail(name, $sformatf("gbw_hz %g at %b against %g at %b, bias ratio %.4f",
                                 gbw_of[upper], upper, gbw_of[lower], lower, bias_ratio));
    endtask
`else
    task automatic measure_dynamics(input logic [4:0] setting);
    endtask

    task automatic check_dynamics(input string name, input logic [4:0] upper, input logic [4:0] lower);
    endtask
`endif

    // WATCHDOG
    initial begin
        #2ms;
        fail("watchdog", "bench still running after 2 ms");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
`ifndef MODEL_DYNAMICS
        $display("note: gbw_hz and slew_v_per_s are not checked (MODEL_DYNAMICS undefined)");
`endif

        // RESET
        // The port pins are unknown while RSTB is low, as they can be at power-up.
        rstb = 1'b0;
        sck = 1'bx;
        sdi = 1'bx;
        csb = 1'bx;
        #100;
        check_state("reset asserted", RESET_STATE);
        sck = 1'b0;
        sdi = 1'b0;
        csb = 1'b1;
        #100 rstb = 1'b1;
        #100;
        check_state("reset released", RESET_STATE);
        if (!near(dut.model.ibias_a, BIAS_WIDE_A, 1e-6))
            fail("reset bias", $sformatf("ibias_a = %g A, expected %g A", dut.model.ibias_a, BIAS_WIDE_A));

        // FRAME LENGTHS
        frame("frame of 5", 16'b1_0101, 5, 5'b1_0101);
        frame("frame of 4", 16'b0110, 4, 5'b1_0101);
        frame("frame of 6", 16'b00_1100, 6, 5'b1_0101);
        frame("frame of 13", 16'b1_0110_0110_0011, 13, 5'b1_0101);
        frame("frame of 5 after rejected ones", 16'b0_0011, 5, 5'b0_0011);

        // BACK-TO-BACK FRAMES
        frame("back-to-back first of 5", 16'b1_1110, 5, 5'b1_1110, CSB_SHORT);
        frame("back-to-back second of 5", 16'b0_1001, 5, 5'b0_1001, CSB_SHORT);
        frame("back-to-back 3 bits", 16'b101, 3, 5'b0_1001, CSB_SHORT);
        frame("back-to-back 2 bits after 3", 16'b11, 2, 5'b0_1001, CSB_SHORT);
        frame("back-to-back 6 bits", 16'b11_0110, 6, 5'b0_1001, CSB_SHORT);
        frame("back-to-back 5 after 6", 16'b1_0110, 5, 5'b1_0110);

        // FRAMES WITHOUT SCK, SCK WITHOUT FRAME
        frame("frame without SCK", 16'b0, 0, 5'b1_0110);
        sdi = 1'b1;
        repeat (3) begin
            #(SCK_HALF) sck = 1'b1;
            #(SCK_HALF) sck = 1'b0;
        end
        #(CSB_IDLE);
        check_state("SCK with CSB high", 5'b1_0110);
        frame("2 bits after SCK with CSB high", 16'b00, 2, 5'b1_0110);

        // RESET IN A FRAME
        reset_in_frame("reset in a frame", 16'b0_1, 2, 16'b110, 3);
        frame("frame of 5 after reset in a frame", 16'b0_0110, 5, 5'b0_0110);
        reset_in_frame("reset in a frame, five bits after it", 16'b101, 3, 16'b1_0111, 5);
        frame("frame of 5 after reset and five bits", 16'b1_1010, 5, 5'b1_1010);

        // MODE AND TRIM IN THE MODEL
        foreach (bias_of[i]) bias_of[i] = 0.0;
        foreach (write_order[i]) begin
            write_and_measure(write_order[i]);
            measure_dynamics(write_order[i]);
        end
        check_ratio("narrow at code 1000", 5'b1_1000, 5'b0_1000, 0.25);
        check_ratio("narrow at code 0011", 5'b1_0011, 5'b0_0011, 0.25);
        check_dynamics("narrow at code 1000", 5'b1_1000, 5'b0_1000);
        check_dynamics("narrow at code 0011", 5'b1_0011, 5'b0_0011);
        check_dynamics("trim 1001 against 1000", 5'b0_1001, 5'b0_1000);
        check_dynamics("trim 0111 against 1000", 5'b0_0111, 5'b0_1000);
        if (!(bias_of[5'b0_1001] < bias_of[5'b0_1000] && bias_of[5'b0_1000] < bias_of[5'b0_0111]))
            fail("trim direction", $sformatf("ibias_a %g, %g, %g A at codes 0111, 1000, 1001",
                                             bias_of[5'b0_0111], bias_of[5'b0_1000], bias_of[5'b0_1001]));
        if (!near(bias_of[5'b1_1000], BIAS_NARROW_A, 1e-6))
            fail("narrow bias", $sformatf("ibias_a = %g A at 11000, expected %g A", bias_of[5'b1_1000], BIAS_NARROW_A));
        check_range("trim 1001 against 1000", 5'b0_1001, 5'b0_1000, 1.0 / 1.05, 1.0 / 1.04);
        check_range("trim 1000 against 0111", 5'b0_1000, 5'b0_0111, 1.0 / 1.05, 1.0 / 1.04);
        check_range("trim 0000 against 1000", 5'b0_0000, 5'b0_1000, 1.0 / 0.82, 1e9);
        check_range("trim 1111 against 1000", 5'b0_1111, 5'b0_1000, 0.0, 1.0 / 1.30);

        if (vout != vout)
            fail("model output", "vout is not a number");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

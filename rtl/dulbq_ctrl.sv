// Mode and bias trim register of dulbq, written over a three-wire port.
`timescale 1ns/1ps

module dulbq_ctrl (
    input  logic       rstb,
    input  logic       sck,
    input  logic       sdi,
    input  logic       csb,
    output logic       narrow,
    output logic [3:0] trim
);

    localparam int FRAME_BITS = 5;
    localparam logic [3:0] RESET_TRIM = 4'b1000;

    logic [FRAME_BITS-1:0] shift;
    logic [2:0]            count;        // saturates at 7
    logic                  sck_token;    // follows csb_token on the first SCK of a frame
    logic                  csb_token;    // set apart from sck_token on every CSB fall

    // SHIFT AND COUNT
    // The count is never cleared from CSB, because a clear on the CSB edge that loads the frame
    // races the load. A frame is opened instead by the first SCK that finds the two tokens apart.
    // Reset leaves the tokens equal and the count saturated, so the rest of a frame that was open
    // at reset never loads.
    always_ff @(posedge sck or negedge rstb) begin
        if (!rstb) begin
            shift     <= '0;
            count     <= 3'd7;
            sck_token <= 1'b0;
        end else if (!csb) begin
            shift <= {shift[FRAME_BITS-2:0], sdi};
            if (sck_token != csb_token) begin
                count     <= 3'd1;
                sck_token <= csb_token;
            end else if (count != 3'd7) begin
                count <= count + 3'd1;
            end
        end
    end

    // FRAME START
    always_ff @(negedge csb or negedge rstb) begin
        if (!rstb)
            csb_token <= 1'b0;
        else
            csb_token <= !sck_token;
    end

    // LOAD ON CSB RISE
    // A frame without SCK edges finds the count of the frame before, which was either not five
    // or already loaded, so it changes nothing.
    always_ff @(posedge csb or negedge rstb) begin
        if (!rstb) begin
            narrow <= 1'b0;
            trim   <= RESET_TRIM;
        end else if (count == 3'(FRAME_BITS)) begin
            {narrow, trim} <= shift;
        end
    end

endmodule

// dulbq model behind its control register, which drives the mode and trim pins.
`timescale 1ns/1ps

module dulbq_top (
    input  logic clk,
    input  logic rstb,
    input  logic sck,
    input  logic sdi,
    input  logic csb,
    input  real  vin,
    input  real  vcm,
    output real  vout
);

    logic       narrow;
    logic [3:0] trim;

    dulbq_ctrl ctrl (
        .rstb   (rstb),
        .sck    (sck),
        .sdi    (sdi),
        .csb    (csb),
        .narrow (narrow),
        .trim   (trim)
    );

    dulbq_model model (
        .clk    (clk),
        .narrow (narrow),
        .trim   (trim),
        .vin    (vin),
        .vcm    (vcm),
        .vout   (vout)
    );

endmodule

// ARKOSE-BIAS comparison model

`timescale 1ns / 1ps

module ab_comparison_model (
    input  logic clk_int,
    input  logic rst_req,
    input  logic dump_req,
    input  logic strobe_req,
    input  real  gm,
    output logic dec
);

    `include "ab_comparison_parameters.svh"

    localparam int PACKETS = 12;

    real balance_ratio;
    real integrated;

    // Start from the characterised balance, which a logic bench may move
    initial begin
        balance_ratio = BALANCE_RATIO;
        integrated = 0.0;
        dec = 1'b0;
    end

    // Integrate one period's error at each clock of the window
    // The requests read here are those of the period that the edge ends.
    // The balance ratio carries the packet charge and the mirror's lag against C x Vs.
    always @(posedge clk_int) begin
        if (rst_req)
            integrated <= 0.0;
        else if (!dump_req)
            integrated <= integrated + WINDOW_GAIN / PACKETS * (gm - balance_ratio * CLOCK_HZ * CAPACITANCE);
    end

    // Decide at the falling edge of clock 15, as the strobe does
    always @(negedge clk_int) begin
        if (strobe_req) dec <= integrated > LATCH_OFFSET;
    end

endmodule

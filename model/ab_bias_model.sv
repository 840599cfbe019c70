// ARKOSE-BIAS real-number model

`timescale 1ns / 1ps

module ab_bias_model #(
    parameter real RECAL_OFFSET_LSB = 0.75
) (
    input  real        vdda,
    input  real        temperature,
    input  logic       en,
    input  logic       clk,
    input  logic       recal,
    output logic [5:0] trim,
    output logic       lock,
    output logic       ref_ok,
    output real        core_current,
    output real        tail_current,
    output real        gm
);

    logic clk_int;
    logic dec;
    logic cal_en;
    logic rst_req;
    logic dump_req;
    logic run_req;
    logic flip_req;
    logic swap_req;
    logic strobe_req;
    logic chop;
    logic up;
    logic down;
    real  headroom;
    real  replica_current;

    // Receive the clock
    assign clk_int = clk;

    // Bias chain
    ab_reference_model reference (
        .en           (en),
        .vdda         (vdda),
        .temperature  (temperature),
        .core_current (core_current),
        .headroom     (headroom),
        .ref_ok       (ref_ok)
    );

    ab_trim_dac_model #(
        .RECAL_OFFSET_LSB (RECAL_OFFSET_LSB)
    ) dac (
        .trim            (trim),
        .lock            (lock),
        .up              (up),
        .down            (down),
        .core_current    (core_current),
        .tail_current    (tail_current),
        .replica_current (replica_current)
    );

    // Replica pair on its own tail, which a check moves off the channels'
    ab_replica_model replica (
        .tail_current (replica_current),
        .gm           (gm)
    );

    // Calibration window and latch
    ab_comparison_model comparison (
        .clk_int    (clk_int),
        .rst_req    (rst_req),
        .dump_req   (dump_req),
        .strobe_req (strobe_req),
        .gm         (gm),
        .dec        (dec)
    );

    // Search, the real logic
    ab_sar sar (
        .clk_int    (clk_int),
        .en         (en),
        .ref_ok     (ref_ok),
        .recal      (recal),
        .dec        (dec),
        .trim       (trim),
        .lock       (lock),
        .cal_en     (cal_en),
        .rst_req    (rst_req),
        .dump_req   (dump_req),
        .run_req    (run_req),
        .flip_req   (flip_req),
        .swap_req   (swap_req),
        .strobe_req (strobe_req),
        .chop       (chop),
        .up         (up),
        .down       (down)
    );

endmodule

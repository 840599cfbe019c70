// ARKOSE-BIAS SAR with a short check interval

// Run a background check every INTERVAL bit periods instead of the product's 1,024, so that a
// transistor bench reaches its checks soon after lock.
module ab_sar_recal_cosim #(
    parameter int unsigned INTERVAL = 5
) (
    input  logic [4:0]  in_bits,
    output logic [16:0] out_bits
);

    ab_sar #(
        .RECAL_PERIODS (INTERVAL)
    ) sar (
        .clk_int    (in_bits[4]),
        .en         (in_bits[3]),
        .ref_ok     (in_bits[2]),
        .recal      (in_bits[1]),
        .dec        (in_bits[0]),
        .trim       (out_bits[16:11]),
        .lock       (out_bits[10]),
        .cal_en     (out_bits[9]),
        .rst_req    (out_bits[8]),
        .dump_req   (out_bits[7]),
        .run_req    (out_bits[6]),
        .flip_req   (out_bits[5]),
        .swap_req   (out_bits[4]),
        .strobe_req (out_bits[3]),
        .chop       (out_bits[2]),
        .up         (out_bits[1]),
        .down       (out_bits[0])
    );

endmodule

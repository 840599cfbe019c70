// ARKOSE-BIAS SAR wrapper for d_cosim

// Keep one input vector and one output vector, because vlnggen reorders ports.
module ab_sar_cosim (
    input  logic [3:0]  in_bits,
    output logic [14:0] out_bits
);

    ab_sar sar (
        .clk_int    (in_bits[3]),
        .en         (in_bits[2]),
        .ref_ok     (in_bits[1]),
        .dec        (in_bits[0]),
        .trim       (out_bits[14:9]),
        .lock       (out_bits[8]),
        .cal_en     (out_bits[7]),
        .rst_req    (out_bits[6]),
        .dump_req   (out_bits[5]),
        .run_req    (out_bits[4]),
        .flip_req   (out_bits[3]),
        .swap_req   (out_bits[2]),
        .strobe_req (out_bits[1]),
        .chop       (out_bits[0])
    );

endmodule

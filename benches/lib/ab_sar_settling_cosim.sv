// ARKOSE-BIAS SAR holding its first trial

// Wait eight bit periods before the first decision, so that the settling bench reads
// eight windows at the first trial code.
module ab_sar_settling_cosim (
    input  logic [3:0]  in_bits,
    output logic [14:0] out_bits
);

    ab_sar #(
        .SETTLE_PERIODS (4'd8)
    ) sar (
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

// ARKOSE-BIAS SAR with a seeded random start state

// Wrap the d_cosim wrapper and overwrite every register of the SAR at time zero, because
// ngspice's d_cosim shim builds the model without Verilator's random reset.
module ab_sar_random_cosim #(
    parameter int unsigned SEED = 1
) (
    input  logic [4:0]  in_bits,
    output logic [16:0] out_bits
);

    ab_sar_cosim core (
        .in_bits  (in_bits),
        .out_bits (out_bits)
    );

    // Draw one pseudo-random word for each register from the seed
    function automatic logic [31:0] draw(input int unsigned salt);
        logic [31:0] state;
        state = SEED * 32'd1103515245 + salt * 32'd2654435761 + 32'd12345;
        state = state ^ (state >> 13);
        state = state * 32'd1664525 + 32'd1013904223;
        return state ^ (state >> 16);
    endfunction

    // Overwrite the state before the first clock edge
    initial begin
        core.sar.sync       = 2'(draw(1));
        core.sar.count      = 4'(draw(2));
        core.sar.period     = 4'(draw(3));
        core.sar.code       = 6'(draw(4));
        core.sar.lock       = 1'(draw(5));
        core.sar.cal_en     = 1'(draw(6));
        core.sar.rst_req    = 1'(draw(7));
        core.sar.dump_req   = 1'(draw(8));
        core.sar.run_req    = 1'(draw(9));
        core.sar.flip_req   = 1'(draw(10));
        core.sar.swap_req   = 1'(draw(11));
        core.sar.strobe_req = 1'(draw(12));
        core.sar.chop       = 1'(draw(13));
        core.sar.up         = 1'(draw(14));
        core.sar.down       = 1'(draw(15));
        core.sar.gm_low     = 1'(draw(17));
        core.sar.lost       = 1'(draw(18));
        core.sar.ref_ok_sync = 2'(draw(19));
        core.sar.recal_sync = 2'(draw(20));
        core.sar.interval   = $bits(core.sar.interval)'(draw(21));
        core.sar.hold       = 1'(draw(22));
    end

endmodule

// ARKOSE-BIAS trim DAC model

`timescale 1ns / 1ps

module ab_trim_dac_model #(
    parameter real RECAL_OFFSET_LSB = 0.75
) (
    input  logic [5:0] trim,
    input  logic       lock,
    input  logic       up,
    input  logic       down,
    input  real        core_current,
    output real        tail_current,
    output real        replica_current
);

    `include "ab_trim_dac_parameters.svh"

    localparam real STEP_NS = 5.0;

    real scale;
    real lsb_current;

    initial begin
        tail_current = 0.0;
        replica_current = 0.0;
    end

    // Take the characterised tail current of the code, with the half unit from lock
    // Scale it with the core current, which every unit copies through vbp.
    // During a check the replica offset moves the replica's tail alone by a fixed part of the
    // mean LSB, up with up and down with down, so the channels stay at the code.
    // Test each input apart, because Icarus finds a concatenation of known bits unknown.
    always #(STEP_NS) begin
        if ($isunknown(trim) || $isunknown(lock) || $isunknown(up) || $isunknown(down)) begin
            tail_current = 0.0;
            replica_current = 0.0;
        end else begin
            scale = core_current / CHARACTERISED_CORE_CURRENT;
            lsb_current = (code_current[63] - code_current[0]) / 63.0;
            tail_current = (lock ? rounded_current[trim] : code_current[trim]) * scale;
            replica_current = tail_current + (real'(up) - real'(down)) * RECAL_OFFSET_LSB * lsb_current * scale;
        end
    end

endmodule

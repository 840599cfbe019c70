// ARKOSE-BIAS replica pair model

`timescale 1ns / 1ps

module ab_replica_model (
    input  real tail_current,
    output real gm
);

    `include "ab_replica_parameters.svh"
    `include "ab_interpolate.svh"

    localparam real STEP_NS = 5.0;

    initial gm = 0.0;

    // Look up gm, averaged over the two swap states, against tail current
    always #(STEP_NS) gm = tail_current > 0.0 ? interpolate(tail_current, tail_points, gm_points) : 0.0;

endmodule

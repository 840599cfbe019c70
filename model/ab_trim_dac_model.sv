// ARKOSE-BIAS trim DAC model

`timescale 1ns / 1ps

module ab_trim_dac_model (
    input  logic [5:0] trim,
    input  logic       lock,
    input  real        core_current,
    output real        tail_current
);

    `include "ab_trim_dac_parameters.svh"

    localparam real STEP_NS = 5.0;

    initial tail_current = 0.0;

    // Take the characterised tail current of the code, with the half unit from lock
    // Scale it with the core current, which every unit copies through vbp.
    always #(STEP_NS) begin
        if ($isunknown(trim) || $isunknown(lock))
            tail_current = 0.0;
        else
            tail_current = (lock ? rounded_current[trim] : code_current[trim])
                           * core_current / CHARACTERISED_CORE_CURRENT;
    end

endmodule

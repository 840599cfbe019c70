// ARKOSE-BIAS reference model

`timescale 1ns / 1ps

module ab_reference_model (
    input  logic en,
    input  real  vdda,
    input  real  temperature,
    output real  core_current,
    output real  headroom,
    output logic ref_ok
);

    `include "ab_reference_parameters.svh"
    `include "ab_interpolate.svh"

    localparam real STEP_NS = 5.0;

    real  settled_current;
    real  supply_headroom;
    real  table_vdda;
    real  table_temperature;
    real  running_ns;
    logic supply_ok;
    logic current_ok;
    logic headroom_ok;
    logic checks_ok;

    initial begin
        core_current = 0.0;
        running_ns = 0.0;
        table_vdda = -1.0;
        table_temperature = -1000.0;
        headroom = 0.0;
        supply_ok = 1'b0;
        current_ok = 1'b0;
        headroom_ok = 1'b0;
        checks_ok = 1'b0;
        ref_ok = 1'b0;
    end

    always #(STEP_NS) begin
        // Scale the settled current with supply and temperature
        // Look the tables up again only when the supply or the temperature has moved, since the
        // lookups cost most of a long run at a settled supply.
        if (vdda != table_vdda || temperature != table_temperature) begin
            settled_current = interpolate(vdda, supply_points, current_points)
                              * interpolate(temperature, temperature_points, temperature_scale)
                              / interpolate(CORNER_TEMPERATURE, temperature_points, temperature_scale);
            supply_headroom = interpolate(vdda, supply_points, headroom_points);
            table_vdda = vdda;
            table_temperature = temperature;
        end

        // Start the core a fixed delay after en, once the supply can carry it
        // The delay stands for the start-up leg pulling the core out of its zero state.
        if (!en || vdda < START_SUPPLY) running_ns = 0.0;
        else running_ns = running_ns + STEP_NS;
        core_current = running_ns > START_DELAY_NS ? settled_current : 0.0;

        // Read the diode copy's level, held low while the core is off
        headroom = core_current > CURRENT_TRIP ? supply_headroom : 0.0;

        // Check supply and core current
        if (vdda > SUPPLY_TRIP_RISE) supply_ok = 1'b1;
        else if (vdda < SUPPLY_TRIP_FALL) supply_ok = 1'b0;
        current_ok = supply_ok && core_current > CURRENT_TRIP;

        // Check headroom, with a lower threshold once ref_ok is up
        headroom_ok = headroom > (ref_ok ? HEADROOM_TRIP_FALL : HEADROOM_TRIP_RISE);

        checks_ok = en && supply_ok && current_ok && headroom_ok;
    end

    // Raise ref_ok a settling delay after every check passes, drop it at once
    always @(checks_ok) begin
        if (!checks_ok) ref_ok = 1'b0;
    end

    always @(posedge checks_ok) begin
        #(REF_OK_DELAY_NS);
        if (checks_ok) ref_ok = 1'b1;
    end

endmodule

// Ideal reference for the logic bench

// Run a flat 2 uA core from 1.05 V, with ref_ok rising at 1.45 V and falling at 1.43 V
localparam real CORNER_TEMPERATURE = 27.0;
localparam real START_SUPPLY = 1.05;
localparam real START_DELAY_NS = 500.0;
localparam real CURRENT_TRIP = 1.0e-6;
localparam real SUPPLY_TRIP_RISE = 1.3;
localparam real SUPPLY_TRIP_FALL = 1.0;
localparam real HEADROOM_TRIP_RISE = 0.45;
localparam real HEADROOM_TRIP_FALL = 0.43;
localparam real REF_OK_DELAY_NS = 0.0;
real supply_points[];
real current_points[];
real headroom_points[];
real temperature_points[];
real temperature_scale[];
initial begin
    supply_points = '{1.0, 2.0};
    current_points = '{2.0e-6, 2.0e-6};
    headroom_points = '{0.0, 1.0};
    temperature_points = '{-20.0, 85.0};
    temperature_scale = '{1.0, 1.0};
end

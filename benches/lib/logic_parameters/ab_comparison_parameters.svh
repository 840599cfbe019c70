// Ideal comparison for the logic bench

// Give 12 packets of 40 mV into 0.4 pF, and no latch offset
localparam real CLOCK_HZ = 10.0e6;
localparam real CAPACITANCE = 1.2e-12;
localparam real BALANCE_RATIO = 1.0;
localparam real WINDOW_GAIN = 12 * 0.04 / (CLOCK_HZ * 0.4e-12);
localparam real LATCH_OFFSET = 0.0;

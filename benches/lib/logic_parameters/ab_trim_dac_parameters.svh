// Ideal trim DAC for the logic bench

// Step 60 nA a code from a 0.8 uA base, and round by half a code
localparam real CHARACTERISED_CORE_CURRENT = 2.0e-6;
localparam real BASE_CURRENT = 0.8e-6;
localparam real LSB_CURRENT = 60.0e-9;
real code_current[];
real rounded_current[];
initial begin
    code_current = new[64];
    rounded_current = new[64];
    for (int k = 0; k < 64; k++) begin
        code_current[k] = BASE_CURRENT + LSB_CURRENT * k;
        rounded_current[k] = code_current[k] + LSB_CURRENT / 2;
    end
end

// Ideal replica for the logic bench

// Make gm proportional to tail current, 5 uS per uA
localparam real GM_PER_AMPERE = 5.0;
real tail_points[];
real gm_points[];
initial begin
    tail_points = '{0.0, 10.0e-6};
    gm_points = '{0.0, GM_PER_AMPERE * 10.0e-6};
end

// ARKOSE-BIAS model supply runs

`timescale 1ns / 1ps

module model_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real STEP_NS = 5.0;

    real        supply;
    real        temperature;
    real        en_ns;
    real        ramp_ns;
    real        stall_v;
    real        stall_ns;
    real        stop_ns;
    real        vdda;
    logic       en;
    logic       clk;
    logic [5:0] trim;
    logic       lock;
    logic       ref_ok;
    real        core_current;
    real        tail_current;
    real        gm;

    ab_bias_model dut (
        .vdda         (vdda),
        .temperature  (temperature),
        .en           (en),
        .clk          (clk),
        .recal        (1'b0),
        .trim         (trim),
        .lock         (lock),
        .ref_ok       (ref_ok),
        .core_current (core_current),
        .tail_current (tail_current),
        .gm           (gm)
    );

    // Read the run from the command line
    initial begin
        if (!$value$plusargs("supply=%f", supply)) $fatal(1, "model_tb: no +supply");
        if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "model_tb: no +temperature");
        if (!$value$plusargs("en_ns=%f", en_ns)) en_ns = 0.0;
        if (!$value$plusargs("ramp_ns=%f", ramp_ns)) ramp_ns = 0.0;
        if (!$value$plusargs("stall_v=%f", stall_v)) stall_v = supply;
        if (!$value$plusargs("stall_ns=%f", stall_ns)) stall_ns = 0.0;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "model_tb: no +stop_ns");
        $display("model_tb: supply %.3f V, %.1f C, en at %.1f us, ramp %.1f us, stall at %.3f V for %.1f us",
                 supply, temperature, en_ns / 1e3, ramp_ns / 1e3, stall_v, stall_ns / 1e3);
    end

    // Run the bench clock, first rising edge at 50 ns
    initial begin
        clk = 1'b0;
        #(CLOCK_NS / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_NS / 2);
            clk = 1'b0;
            #(CLOCK_NS / 2);
        end
    end

    // Ramp the supply to the stall level, hold it, then ramp on at the same slope
    function automatic real supply_at(input real t);
        real slope;
        real first;
        if (ramp_ns <= 0.0) return supply;
        slope = supply / ramp_ns;
        first = stall_v / slope;
        if (t < first) return slope * t;
        if (t < first + stall_ns) return stall_v;
        if (slope * (t - stall_ns) < supply) return slope * (t - stall_ns);
        return supply;
    endfunction

    initial begin
        vdda = 0.0;
        en = 1'b0;
        #0;
        forever begin
            vdda = supply_at($realtime);
            en = $realtime >= en_ns;
            #(STEP_NS);
        end
    end

    // Report ref_ok, lock and the code
    initial begin
        @(posedge ref_ok);
        $display("ref_ok_us = %.4f", $realtime / 1e3);
    end

    initial begin
        fork
            begin
                @(posedge lock);
                $display("lock_us = %.4f", $realtime / 1e3);
                #1000;
                $display("lock_code = %0d", trim);
                $display("tail_current_ua = %.5f", tail_current * 1e6);
                $display("gm_us = %.5f", gm * 1e6);
                $finish;
            end
            begin
                #(stop_ns);
                $fatal(1, "model_tb: no lock by %.1f us", stop_ns / 1e3);
            end
        join_any
    end

endmodule

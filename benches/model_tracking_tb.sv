// ARKOSE-BIAS model tracking over a temperature ramp

`timescale 1ns / 1ps

module model_tracking_tb;

    `include "ab_tracking_tables.svh"

    localparam real CLOCK_NS = 100.0;
    localparam real STEP_NS = 5.0;
    localparam real LOCK_LIMIT_NS = 100e3;

    real        supply;
    real        cold;
    real        hot;
    real        en_ns;
    real        ramp_ns;
    real        sample_ns;
    real        vdda;
    real        temperature;
    logic       en;
    logic       clk;
    logic [5:0] trim;
    logic       lock;
    logic       ref_ok;
    real        core_current;
    real        tail_current;
    real        gm;
    int         checks;

    ab_bias_model dut (
        .vdda         (vdda),
        .temperature  (temperature),
        .en           (en),
        .clk          (clk),
        .recal        (1'b1),
        .trim         (trim),
        .lock         (lock),
        .ref_ok       (ref_ok),
        .core_current (core_current),
        .tail_current (tail_current),
        .gm           (gm)
    );

    // Read the run from the command line
    initial begin
        if (!$value$plusargs("supply=%f", supply)) $fatal(1, "model_tracking_tb: no +supply");
        if (!$value$plusargs("cold=%f", cold)) $fatal(1, "model_tracking_tb: no +cold");
        if (!$value$plusargs("hot=%f", hot)) $fatal(1, "model_tracking_tb: no +hot");
        if (!$value$plusargs("en_ns=%f", en_ns)) $fatal(1, "model_tracking_tb: no +en_ns");
        if (!$value$plusargs("ramp_ns=%f", ramp_ns)) $fatal(1, "model_tracking_tb: no +ramp_ns");
        if (!$value$plusargs("sample_ns=%f", sample_ns)) $fatal(1, "model_tracking_tb: no +sample_ns");
        $display("model_tracking_tb: supply %.3f V, %.1f to %.1f C over %.1f ms, a sample every %.1f us",
                 supply, cold, hot, ramp_ns / 1e6, sample_ns / 1e3);
        $display("recal_periods = %0d", dut.sar.RECAL_PERIODS);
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

    // Blend one entry of a table between the two characterised temperatures around t
    function automatic real blend(input real values[], input int width, input int index, input real t);
        int  upper;
        real weight;
        upper = 1;
        while (upper < TABLE_COUNT - 1 && t > table_temperature[upper]) upper++;
        weight = (t - table_temperature[upper - 1]) / (table_temperature[upper] - table_temperature[upper - 1]);
        if (weight < 0.0) weight = 0.0;
        if (weight > 1.0) weight = 1.0;
        return values[(upper - 1) * width + index] * (1.0 - weight) + values[upper * width + index] * weight;
    endfunction

    // Load the blocks' tables at the present temperature
    // Divide the DAC's currents by the reference model's own temperature scale, which the DAC model
    // multiplies back in, since each temperature's DAC table already holds its reference current.
    // Fold the latch offset out of the balance, since the comparison model adds it at the decision.
    task automatic follow(input real t);
        real scale;
        temperature = t;
        #(2 * STEP_NS);
        scale = dut.dac.CHARACTERISED_CORE_CURRENT / core_current;
        for (int k = 0; k < 64; k++) begin
            dut.dac.code_current[k] = blend(table_code_current, 64, k, t) * scale;
            dut.dac.rounded_current[k] = blend(table_rounded_current, 64, k, t) * scale;
        end
        for (int k = 0; k < TAIL_COUNT; k++)
            dut.replica.gm_points[k] = blend(table_gm, TAIL_COUNT, k, t);
        dut.comparison.balance_ratio = (blend(table_balance_gm, 1, 0, t)
                                        - dut.comparison.LATCH_OFFSET / dut.comparison.WINDOW_GAIN)
                                       / (dut.comparison.CLOCK_HZ * dut.comparison.CAPACITANCE);
    endtask

    // Hold the supply, raise en
    initial begin
        vdda = supply;
        temperature = cold;
        en = 1'b0;
        #(en_ns);
        en = 1'b1;
    end

    // Count the checks after lock
    initial checks = 0;

    always @(posedge dut.cal_en) begin
        if (lock) checks++;
    end

    // Report each check as it ends
    // Flush each line, since vvp buffers its output into a pipe.
    always @(negedge dut.cal_en) begin
        #1;
        if (lock && checks > 0) begin
            $display("model_tracking_tb: check %0d ended at %.3f ms, %.2f C, code %0d", checks, $realtime / 1e6,
                     temperature, trim);
            $fflush();
        end
    end

    // Search at the coldest temperature, then ramp from lock and sample as it goes
    initial begin
        real ramp_start;
        fork
            begin
                @(posedge ref_ok);
                follow(cold);
                $display("model_tracking_tb: ref_ok at %.3f us, tables at %.1f C", $realtime / 1e3, cold);
                @(posedge lock);
                ramp_start = $realtime;
                $display("model_tracking_tb: locked at code %0d at %.3f us, ramping", trim, $realtime / 1e3);
                $fflush();
                while ($realtime - ramp_start < ramp_ns) begin
                    follow(cold + (hot - cold) * ($realtime - ramp_start) / ramp_ns);
                    $display("track_sample %.3f %.4f %0d %0d %0d", $realtime / 1e3, temperature, trim, lock,
                             dut.cal_en);
                    #(sample_ns - 2 * STEP_NS);
                end
                follow(hot);
                $display("track_sample %.3f %.4f %0d %0d %0d", $realtime / 1e3, temperature, trim, lock, dut.cal_en);
                $display("checks = %0d", checks);
                $finish;
            end
            begin
                #(LOCK_LIMIT_NS);
                if (!lock) $fatal(1, "model_tracking_tb: no lock by %.1f us", LOCK_LIMIT_NS / 1e3);
            end
        join_any
    end

endmodule

// ARKOSE-BIAS logic bench around the model

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real STEP_NS = 5.0;
    localparam real SUPPLY = 1.8;
    localparam real DIP_SUPPLY = 1.40;
    localparam real SEARCH_LIMIT_NS = 40000.0;
    localparam real LOW_NS = 2000.0;
    localparam int  CODES = 64;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    // Place each balance a twentieth of a code from the boundary
    localparam real MARGIN_LSB = 0.05;

    real        vdda;
    real        temperature;
    logic       en;
    logic       clk;
    logic       recal;
    logic [5:0] trim;
    logic       lock;
    logic       ref_ok;
    real        core_current;
    real        tail_current;
    real        gm;

    int failures = 0;
    int checks = 0;

    ab_bias_model dut (
        .vdda         (vdda),
        .temperature  (temperature),
        .en           (en),
        .clk          (clk),
        .recal        (recal),
        .trim         (trim),
        .lock         (lock),
        .ref_ok       (ref_ok),
        .core_current (core_current),
        .tail_current (tail_current),
        .gm           (gm)
    );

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

    // Take a code's gm with the half unit off, from the ideal tables
    function automatic real code_gm(input int code);
        return dut.replica.GM_PER_AMPERE * dut.dac.code_current[code];
    endfunction

    function automatic real lsb_gm();
        return code_gm(1) - code_gm(0);
    endfunction

    // Move the balance that the comparison model decides against
    task automatic set_balance(input real balance);
        dut.comparison.balance_ratio = balance / (dut.comparison.CLOCK_HZ * dut.comparison.CAPACITANCE);
    endtask

    task automatic check(input logic passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("logic_tb: FAILED %s at %.3f us", what, $realtime / 1e3);
        end
    endtask

    // Wait for lock, or fail after the search limit
    task automatic await_lock(output logic locked);
        locked = 1'b0;
        fork
            begin
                wait (lock === 1'b1);
                locked = 1'b1;
            end
            #(SEARCH_LIMIT_NS);
        join_any
        disable fork;
    endtask

    // Check the code after lock, and the rounded gm against the balance
    task automatic check_lock(input real balance, input int expected, input logic rounded, input string what);
        logic locked;
        await_lock(locked);
        #(10 * STEP_NS);
        check(locked && trim === 6'(expected),
              $sformatf("%s: code %0d for %0d, lock %b", what, trim, expected, locked));
        if (rounded)
            check(locked && gm - balance <= 0.5 * lsb_gm() && balance - gm <= 0.5 * lsb_gm(),
                  $sformatf("%s: rounded gm %.4f uS against balance %.4f uS", what, gm * 1e6, balance * 1e6));
    endtask

    // Check that a loss of en or ref_ok holds the search in reset
    task automatic check_reset(input string what);
        check(lock === 1'b0 && dut.sar.cal_en === 1'b0 && trim === FIRST_TRIAL,
              $sformatf("%s: lock %b, cal_en %b, code %0d while held", what, lock, dut.sar.cal_en, trim));
    endtask

    // Run one search from en, expecting a code
    task automatic search(input real balance, input int expected, input logic rounded, input string what);
        en = 1'b0;
        #(LOW_NS);
        set_balance(balance);
        en = 1'b1;
        check_lock(balance, expected, rounded, what);
    endtask

    // Interrupt a search or a lock by en, then search again at another balance
    task automatic drop_en(input logic after_lock, input int first, input int second);
        string when;
        when = after_lock ? "after lock" : "during a search";
        en = 1'b0;
        #(LOW_NS);
        set_balance(code_gm(first) + MARGIN_LSB * lsb_gm());
        en = 1'b1;
        if (after_lock) wait (lock === 1'b1);
        else #(8000);
        en = 1'b0;
        #(LOW_NS);
        check_reset($sformatf("en low %s", when));
        set_balance(code_gm(second) + MARGIN_LSB * lsb_gm());
        en = 1'b1;
        check_lock(code_gm(second) + MARGIN_LSB * lsb_gm(), second, 1'b1, $sformatf("search after en low %s", when));
    endtask

    // Interrupt a search or a lock by a supply dip below ref_ok's threshold
    task automatic drop_ref_ok(input logic after_lock, input int first, input int second);
        string when;
        when = after_lock ? "after lock" : "during a search";
        en = 1'b0;
        #(LOW_NS);
        set_balance(code_gm(first) + MARGIN_LSB * lsb_gm());
        en = 1'b1;
        if (after_lock) wait (lock === 1'b1);
        else #(8000);
        vdda = DIP_SUPPLY;
        #(LOW_NS);
        check(ref_ok === 1'b0, $sformatf("ref_ok low at %.2f V %s", DIP_SUPPLY, when));
        check_reset($sformatf("ref_ok low %s", when));
        set_balance(code_gm(second) + MARGIN_LSB * lsb_gm());
        vdda = SUPPLY;
        check_lock(code_gm(second) + MARGIN_LSB * lsb_gm(), second, 1'b1,
                   $sformatf("search after ref_ok low %s", when));
    endtask

    initial begin
        vdda = SUPPLY;
        temperature = 27.0;
        recal = 1'b0;
        en = 1'b0;
        #(LOW_NS);

        // Search just above and just below every code's boundary
        $display("logic_tb: searching both sides of the %0d boundaries", CODES);
        for (int code = 0; code < CODES; code++) begin
            search(code_gm(code) + MARGIN_LSB * lsb_gm(), code, 1'b1, $sformatf("above code %0d", code));
            search(code_gm(code) - MARGIN_LSB * lsb_gm(), code > 0 ? code - 1 : 0, code > 0,
                   $sformatf("below code %0d", code));
            if (code % 16 == 15) $display("logic_tb: codes up to %0d done, %0d failures", code, failures);
        end

        // Drop en and ref_ok during a search and after lock
        $display("logic_tb: dropping en and ref_ok");
        drop_en(1'b0, 40, 20);
        drop_en(1'b1, 20, 45);
        drop_ref_ok(1'b0, 45, 12);
        drop_ref_ok(1'b1, 12, 50);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

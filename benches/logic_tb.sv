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

    // Time the background checks as the product's SAR does
    localparam int  RECAL_PERIODS = 1024;
    localparam real INTERVAL_NS = RECAL_PERIODS * 16 * CLOCK_NS;
    localparam real CHECK_NS = 64 * CLOCK_NS;
    localparam real OFFSET_LSB = 0.75;
    localparam real SHORT_DIP_NS = 2800.0;
    localparam real LONG_DIP_NS = 4000.0;
    localparam int  TRACK_CODE = 30;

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
    int check_starts = 0;
    realtime last_start = 0.0;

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

    // Count the background checks, every rise of cal_en after lock
    always @(posedge dut.sar.cal_en) begin
        if (lock === 1'b1) begin
            check_starts++;
            last_start = $realtime;
        end
    end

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

    // Give the balance in LSB above code 0's gm with the half unit off
    function automatic real balance_lsb(input real balance);
        return (balance - code_gm(0)) / lsb_gm();
    endfunction

    // Step one code toward a balance more than 3/4 LSB from c + 1/2, holding at 0 and 63
    function automatic int tracked(input int code, input real balance);
        real distance;
        distance = balance_lsb(balance) - (code + 0.5);
        if (distance > OFFSET_LSB && code < CODES - 1) return code + 1;
        if (distance < -OFFSET_LSB && code > 0) return code - 1;
        return code;
    endfunction

    // Check that the replica's tail alone sits a fixed part of an LSB off the channels'
    task automatic check_offset(input real expected_lsb, input real channels, input string what);
        real offset_lsb;
        offset_lsb = (dut.dac.replica_current - dut.tail_current) / dut.dac.lsb_current;
        check(offset_lsb - expected_lsb < 1e-6 && expected_lsb - offset_lsb < 1e-6 && dut.tail_current == channels,
              $sformatf("%s: replica %.4f LSB off the channels, channels %.4f uA for %.4f uA",
                        what, offset_lsb, dut.tail_current * 1e6, channels * 1e6));
    endtask

    // Wait for the next check to start, or fail after one interval and a margin
    task automatic await_check(output logic started);
        int starts_before;
        starts_before = check_starts;
        started = 1'b0;
        fork
            begin
                wait (check_starts != starts_before);
                started = 1'b1;
            end
            #(INTERVAL_NS + 10 * CLOCK_NS);
        join_any
        disable fork;
    endtask

    // Follow one check from its start to its end, then check the code against the rule
    task automatic follow_check(input real balance, input string what);
        logic started;
        int   code;
        real  channels;
        realtime start;
        realtime finish;
        code = trim;
        channels = dut.tail_current;
        await_check(started);
        start = $realtime;
        check(started === 1'b1, $sformatf("%s: a check starts within an interval", what));
        if (!started) return;

        // Start with up, on the same edge as cal_en
        #1;
        check(dut.sar.up === 1'b1 && dut.sar.down === 1'b0 && lock === 1'b1 && trim === 6'(code),
              $sformatf("%s: up %b, down %b, lock %b, code %0d at the check's start",
                        what, dut.sar.up, dut.sar.down, lock, trim));

        // Read the replica's tail in window A and window B
        #(40 * CLOCK_NS - 1);
        check(dut.sar.up === 1'b1 && dut.sar.down === 1'b0, $sformatf("%s: up and down in window A", what));
        check_offset(OFFSET_LSB, channels, $sformatf("%s: window A", what));
        #(16 * CLOCK_NS);
        check(dut.sar.up === 1'b0 && dut.sar.down === 1'b1, $sformatf("%s: up and down in window B", what));
        check_offset(-OFFSET_LSB, channels, $sformatf("%s: window B", what));

        // End after window B with one step at most
        wait (dut.sar.cal_en === 1'b0);
        finish = $realtime;
        #(10 * STEP_NS);
        check(finish - start == CHECK_NS && dut.sar.up === 1'b0 && dut.sar.down === 1'b0 && lock === 1'b1,
              $sformatf("%s: check ends after %.2f us, up %b, down %b, lock %b",
                        what, (finish - start) / 1e3, dut.sar.up, dut.sar.down, lock));
        check(trim === 6'(tracked(code, balance)),
              $sformatf("%s: code %0d from %0d for a balance at %.2f LSB, expected %0d",
                        what, trim, code, balance_lsb(balance), tracked(code, balance)));
        $display("logic_tb: %s, check at %.1f us, code %0d to %0d, balance %.2f LSB",
                 what, start / 1e3, code, trim, balance_lsb(balance));
    endtask

    // Search with recal low, then show that no check runs until recal rises
    task automatic recal_low_then_high(output real balance);
        int starts_before;
        realtime risen;
        recal = 1'b0;
        balance = code_gm(TRACK_CODE) + 0.5 * lsb_gm();
        search(balance, TRACK_CODE, 1'b1, "search with recal low");
        starts_before = check_starts;
        #(1.2 * INTERVAL_NS);
        check(check_starts == starts_before && dut.sar.cal_en === 1'b0 && dut.sar.up === 1'b0 && dut.sar.down === 1'b0,
              $sformatf("recal low: %0d checks in 1.2 intervals after lock", check_starts - starts_before));

        // Raise recal, expecting the first check within one interval
        recal = 1'b1;
        risen = $realtime;
        follow_check(balance, "first check after recal rises");
        check(last_start - risen >= INTERVAL_NS - 16 * CLOCK_NS && last_start - risen <= INTERVAL_NS + 3 * CLOCK_NS,
              $sformatf("first check %.2f us after recal rises", (last_start - risen) / 1e3));
    endtask

    // Move the balance between checks and follow the code
    task automatic track(inout real balance);
        real moves[$] = '{0.5, -0.5, 1.0, -1.0, 2.0, 0.0, 0.0, -2.0, 0.0};
        realtime previous;
        foreach (moves[k]) begin
            balance += moves[k] * lsb_gm();
            set_balance(balance);
            previous = last_start;
            follow_check(balance, $sformatf("move %+.1f LSB", moves[k]));
            check(last_start - previous == INTERVAL_NS,
                  $sformatf("checks %.2f us apart, for %.2f us", (last_start - previous) / 1e3, INTERVAL_NS / 1e3));
        end
    endtask

    // Drop en in a check's window A, then search again
    task automatic drop_en_in_check(input int second);
        logic started;
        await_check(started);
        #(40 * CLOCK_NS);
        check(started === 1'b1 && dut.sar.up === 1'b1, "a check runs before en falls");
        en = 1'b0;
        #(LOW_NS);
        check_reset("en low in a check");
        check(dut.sar.up === 1'b0 && dut.sar.down === 1'b0, "up and down low while en is low");
        set_balance(code_gm(second) + MARGIN_LSB * lsb_gm());
        en = 1'b1;
        check_lock(code_gm(second) + MARGIN_LSB * lsb_gm(), second, 1'b1, "search after en low in a check");
    endtask

    // Dip the supply in a check's window B, shorter or longer than two bit periods
    task automatic dip_in_check(input real dip_ns, input int second);
        logic started;
        int   code;
        code = trim;
        await_check(started);
        #(56 * CLOCK_NS);
        check(started === 1'b1 && dut.sar.down === 1'b1, "a check runs before the dip");
        vdda = DIP_SUPPLY;
        #(dip_ns - 200.0);
        check(ref_ok === 1'b0, $sformatf("ref_ok low in a %.1f us dip", dip_ns / 1e3));
        if (dip_ns < 2 * 16 * CLOCK_NS) begin

            // Abort the check, keeping the code and lock
            check(lock === 1'b1 && trim === 6'(code) && dut.sar.cal_en === 1'b0 && dut.sar.up === 1'b0 &&
                  dut.sar.down === 1'b0 && dut.sar.rst_req === 1'b0 && dut.sar.run_req === 1'b0,
                  $sformatf("short dip: lock %b, code %0d for %0d, cal_en %b, up %b, down %b",
                            lock, trim, code, dut.sar.cal_en, dut.sar.up, dut.sar.down));
            #200.0;
            vdda = SUPPLY;
            #(LOW_NS);
            check(lock === 1'b1 && trim === 6'(code) && dut.sar.cal_en === 1'b0,
                  $sformatf("after a short dip: lock %b, code %0d for %0d", lock, trim, code));
            $display("logic_tb: check aborted by a %.1f us dip, code %0d held", dip_ns / 1e3, trim);
        end else begin

            // Reset, then search again
            check_reset("long dip in a check");
            check(dut.sar.up === 1'b0 && dut.sar.down === 1'b0, "up and down low in a long dip");
            #200.0;
            set_balance(code_gm(second) + MARGIN_LSB * lsb_gm());
            vdda = SUPPLY;
            check_lock(code_gm(second) + MARGIN_LSB * lsb_gm(), second, 1'b1,
                       "search after a long dip in a check");
            $display("logic_tb: SAR reset by a %.1f us dip, new lock at code %0d", dip_ns / 1e3, trim);
        end
    endtask

    initial begin
        real balance;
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

        // Track the balance with recal high and the product's interval
        $display("logic_tb: background checks every %0d bit periods", RECAL_PERIODS);
        recal_low_then_high(balance);
        track(balance);

        // Hold at code 63 with the balance beyond it, then drop en in a check
        $display("logic_tb: holding at the ends of the code range");
        balance = code_gm(CODES - 1) + 2.0 * lsb_gm();
        search(balance, CODES - 1, 1'b0, "search beyond code 63");
        follow_check(balance, "balance beyond code 63");
        $display("logic_tb: dropping en in a check");
        drop_en_in_check(0);

        // Hold at code 0, then dip the supply in two checks
        balance = code_gm(0) - 2.0 * lsb_gm();
        search(balance, 0, 1'b0, "search below code 0");
        follow_check(balance, "balance below code 0");
        $display("logic_tb: dipping the supply in a check");
        dip_in_check(SHORT_DIP_NS, 0);
        dip_in_check(LONG_DIP_NS, 40);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

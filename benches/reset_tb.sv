// ARKOSE-BIAS SAR reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime CLOCK_NS = 100.0;
    localparam int OUTPUTS = 17;
    localparam int SEARCH_LIMIT = 200;
    localparam int CHECK_LIMIT = 1024 * 16 + 32;
    localparam logic [OUTPUTS-1:0] RESET_VALUES = {6'b100000, 11'b0};

    logic clk_int = 1'b0;
    logic en;
    logic ref_ok;
    logic recal;
    logic dec;

    logic [5:0] trim;
    logic       lock;
    logic       cal_en;
    logic       rst_req;
    logic       dump_req;
    logic       run_req;
    logic       flip_req;
    logic       swap_req;
    logic       strobe_req;
    logic       chop;
    logic       up;
    logic       down;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] ever_unknown = '0;
    int                 checks = 0;
    int                 errors = 0;
    int                 seed = 7;

    string names [OUTPUTS] = '{"trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "lock",
                               "cal_en", "rst_req", "dump_req", "run_req", "flip_req",
                               "swap_req", "strobe_req", "chop", "up", "down"};

    ab_sar dut (
        .clk_int    (clk_int),
        .en         (en),
        .ref_ok     (ref_ok),
        .recal      (recal),
        .dec        (dec),
        .trim       (trim),
        .lock       (lock),
        .cal_en     (cal_en),
        .rst_req    (rst_req),
        .dump_req   (dump_req),
        .run_req    (run_req),
        .flip_req   (flip_req),
        .swap_req   (swap_req),
        .strobe_req (strobe_req),
        .chop       (chop),
        .up         (up),
        .down       (down)
    );

    assign outputs = {trim, lock, cal_en, rst_req, dump_req, run_req, flip_req, swap_req,
                      strobe_req, chop, up, down};

    always #(CLOCK_NS / 2) clk_int = ~clk_int;

    // Record every output bit that is not 0 or 1
    task automatic check(input string where);
        checks++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!ever_unknown[i])
                    $display("reset: %s is %b %s, at %0d ns", names[OUTPUTS-1-i], outputs[i],
                             where, $time);
                ever_unknown[i] = 1'b1;
            end
        end
    endtask

    // Compare the known outputs with their reset values
    task automatic check_reset_values(input string where);
        check(where);
        if (((outputs ^ RESET_VALUES) & ~ever_unknown) != '0) begin
            $display("reset: outputs are %b %s, expected %b", outputs, where, RESET_VALUES);
            errors++;
        end
    endtask

    // Check on each falling edge, with a fresh random decision for the next rising edge
    task automatic run_clocks(input int clocks, input string where);
        repeat (clocks) begin
            @(negedge clk_int);
            check(where);
            dec = $random(seed);
        end
    endtask

    // Run until lock rises, checking every clock
    task automatic run_to_lock(input string where);
        int clocks;
        clocks = 0;
        while (lock !== 1'b1 && clocks < SEARCH_LIMIT) begin
            run_clocks(1, where);
            clocks++;
        end
        if (lock === 1'b0) begin
            $display("reset: no lock within %0d clocks %s", SEARCH_LIMIT, where);
            errors++;
        end else if (lock === 1'b1) begin
            $display("reset: locked at code %b after %0d clocks %s", trim, clocks, where);
        end
    endtask

    // Drop one reset input between clock edges, hold it low, then raise it again
    task automatic lose_input(input string input_name, input string where);
        @(negedge clk_int);
        #13;
        if (input_name == "en") en = 1'b0;
        else                    ref_ok = 1'b0;
        #1;
        check_reset_values({"at once after ", input_name, " falls ", where});
        run_clocks(3, {"while ", input_name, " is low ", where});
        check_reset_values({"after three clocks with ", input_name, " low ", where});
        en = 1'b1;
        ref_ok = 1'b1;
    endtask

    // Run until a background check starts, checking every clock
    task automatic run_to_check(input string where);
        int clocks;
        clocks = 0;
        while (cal_en !== 1'b1 && clocks < CHECK_LIMIT) begin
            run_clocks(1, where);
            clocks++;
        end
        if (cal_en !== 1'b1) begin
            $display("reset: no check within %0d clocks %s", CHECK_LIMIT, where);
            errors++;
        end else begin
            $display("reset: check started after %0d clocks %s, up %b", clocks, where, up);
        end
    endtask

    // Lose ref_ok in a check for a few clocks, expecting the code and lock held
    task automatic lose_ref_ok_briefly(input int clocks, input string where);
        logic [5:0] code;
        code = trim;
        @(negedge clk_int);
        #13;
        ref_ok = 1'b0;
        run_clocks(clocks, {"while ref_ok is briefly low ", where});
        if (lock !== 1'b1 || trim !== code || cal_en !== 1'b0 || up !== 1'b0 || down !== 1'b0) begin
            $display("reset: lock %b, code %b, cal_en %b, up %b, down %b after a brief loss %s",
                     lock, trim, cal_en, up, down, where);
            errors++;
        end
        ref_ok = 1'b1;
        run_clocks(4, {"after a brief loss of ref_ok ", where});
    endtask

    // Lose ref_ok for three bit periods, expecting reset after two
    task automatic lose_ref_ok_long(input string where);
        @(negedge clk_int);
        #13;
        ref_ok = 1'b0;
        run_clocks(48, {"while ref_ok is low ", where});
        check_reset_values({"after 48 clocks with ref_ok low ", where});
        ref_ok = 1'b1;
    endtask

    initial begin
        // Start with every register and input unknown
        $display("reset: starting from unknown registers and inputs");
        repeat (3) @(negedge clk_int);

        // Power up with en high and the reference not yet ready
        $display("reset: power-up with ref_ok low");
        #13;
        en = 1'b1;
        ref_ok = 1'b0;
        recal = 1'b0;
        dec = 1'b0;
        #1;
        check_reset_values("at once after power-up");
        run_clocks(4, "while ref_ok is low at power-up");
        check_reset_values("after four clocks of reset at power-up");

        // Lose ref_ok in the middle of the first search
        $display("reset: first search, ref_ok lost after 70 clocks");
        ref_ok = 1'b1;
        run_clocks(70, "during the first search");
        lose_input("ref_ok", "during a search");

        // Search again to lock, then lose ref_ok after lock
        $display("reset: second search, ref_ok lost after lock");
        run_to_lock("during the second search");
        run_clocks(5, "after lock");
        lose_input("ref_ok", "after lock");

        // Search again to lock, then lose en after lock
        $display("reset: third search, en lost after lock");
        run_to_lock("during the third search");
        run_clocks(5, "after lock");
        lose_input("en", "after lock");
        run_to_lock("during the fourth search");

        // Raise recal, then lose ref_ok briefly and for long in background checks
        // Raise recal only after en has been low once, because en alone resets the hold flop.
        $display("reset: recal high, losses of ref_ok and en in background checks");
        recal = 1'b1;
        run_to_check("with recal high");
        run_clocks(20, "in a check");
        lose_ref_ok_briefly(10, "in a check");
        run_to_check("after a brief loss of ref_ok");
        run_clocks(40, "in window A");
        lose_ref_ok_briefly(20, "in window A");
        run_to_check("after a second brief loss of ref_ok");
        run_clocks(52, "in window B");
        lose_ref_ok_long("in window B");
        run_to_lock("after a long loss of ref_ok with recal high");
        run_to_check("after the new lock");
        run_clocks(36, "in window A");
        lose_input("en", "in a check");
        run_to_lock("after en low in a check");

        // Report the figure, and stop with an error on a wrong known value
        // Let an unknown output's own figure fail the row, since the values that follow from
        // it are wrong too. A wrong value with every output known stops the bench.
        $display("reset: %0d checks, %0d wrong known values", checks, errors);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        if (errors != 0 && ever_unknown == '0) $fatal(1, "reset: FAIL, %0d wrong known values", errors);
        if (ever_unknown != '0) $display("reset: FAIL, %0d unknown output bits", $countones(ever_unknown));
        else $display("reset: PASS");
        $finish;
    end

endmodule

// ARKOSE-BIAS calibration sequencer and SAR

module ab_sar #(
    // Wait two bit periods after cal_en before the first decision. The window that starts one
    // period after cal_en still clips at ss, -20 C, while the one after two reads within the
    // period-to-period scatter of the settled windows (settling bench).
    parameter logic [3:0]  SETTLE_PERIODS = 4'd2,

    // Start one background check every 1,024 bit periods (1.64 ms) while recal is high.
    // A short interval for a bench must still exceed a check, SETTLE_PERIODS + 2 bit periods.
    parameter int unsigned RECAL_PERIODS = 1024
) (
    input  logic       clk_int,
    input  logic       en,
    input  logic       ref_ok,
    input  logic       recal,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       lock,
    output logic       cal_en,
    output logic       rst_req,
    output logic       dump_req,
    output logic       run_req,
    output logic       flip_req,
    output logic       swap_req,
    output logic       strobe_req,
    output logic       chop,
    output logic       up,
    output logic       down
);

    localparam logic [5:0] FIRST_TRIAL = 6'b100000;
    localparam logic [3:0] LAST_PERIOD = SETTLE_PERIODS + 4'd5;
    localparam logic [3:0] WINDOW_A = SETTLE_PERIODS;
    localparam logic [3:0] WINDOW_B = SETTLE_PERIODS + 4'd1;
    localparam int INTERVAL_BITS = RECAL_PERIODS > 32 ? $clog2(RECAL_PERIODS) - 4 : 1;
    localparam logic [INTERVAL_BITS+3:0] INTERVAL_LAST = (INTERVAL_BITS + 4)'(RECAL_PERIODS - 1);

    logic                     reset_n_raw;
    logic                     reset_n;
    logic [1:0]               sync;
    logic [1:0]               ref_ok_sync;
    logic [1:0]               recal_sync;
    logic                     ref_ok_held;
    logic                     recal_held;
    logic                     lost;
    logic                     hold;
    logic [3:0]               count;
    logic [3:0]               period;
    logic [5:0]               code;
    logic [2:0]               bit_index;
    logic [5:0]               decided;
    logic [3:0]               count_next;
    logic                     checking;
    logic                     starting;
    logic                     gm_low;
    logic [INTERVAL_BITS-1:0] interval;

    // Synchronise ref_ok and recal
    // Leave these without reset, since they are read only after lock, a whole search after any reset.
    always_ff @(posedge clk_int) begin
        ref_ok_sync <= {ref_ok_sync[0], ref_ok};
        recal_sync  <= {recal_sync[0], recal};
    end

    assign ref_ok_held = ref_ok_sync[1];
    assign recal_held = recal_sync[1];

    // Hold the locked code through a short loss of ref_ok while recal is high.
    // A check must not reset the SAR, since a new search would walk every channel through
    // the trial codes. hold comes straight from a flop so that the asynchronous reset cannot
    // glitch, and the recal pin gates it so that with recal low ref_ok resets the SAR at once,
    // from any state, as it always has.
    assign reset_n_raw = en & (ref_ok | (recal & hold));

    // Assert reset at once, release it through two flops
    always_ff @(posedge clk_int or negedge reset_n_raw) begin
        if (!reset_n_raw) sync <= 2'b00;
        else              sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // Map the period to the bit under trial
    assign bit_index = 3'(LAST_PERIOD - period);
    assign count_next = count + 4'd1;

    // Clear the trial bit on dec, then set the next trial bit
    always_comb begin
        decided = code;
        if (dec) decided[bit_index] = 1'b0;
        if (bit_index != 3'd0) decided[bit_index - 3'd1] = 1'b1;
    end

    // Mark a check by cal_en after lock, and the edge that starts one
    assign checking = lock & cal_en;
    assign starting = lock & ref_ok_held & recal_held & !cal_en & !lost & count == 4'd15 &
                      {interval, period} == INTERVAL_LAST;

    // Count the bit periods between check starts above the period
    // The interval runs on in the period's carries, so one count covers the check and the
    // wait. It and gm_low need no reset, since each is cleared or written before it is read,
    // and every reset pin costs the flow a hold buffer.
    always_ff @(posedge clk_int) begin
        if (!lock || !ref_ok_held || !recal_held || lost || starting) interval <= '0;
        else if (!cal_en && count == 4'd15 && period == 4'd15)          interval <= interval + 1'b1;
    end

    // Mark the clocks after the first of a lost ref_ok
    always_ff @(posedge clk_int) begin
        lost <= lock & !ref_ok_held;
    end

    // Hold through a lost ref_ok, dropping hold after its second bit period
    // The period counts the loss from its first clock, so hold falls 32 clocks after it. Reset
    // hold by en alone, because a reset from reset_n would close a loop through the
    // asynchronous reset of hold's own flop.
    always_ff @(posedge clk_int or negedge en) begin
        if (!en)                                        hold <= 1'b0;
        else if (!lock)                                 hold <= 1'b0;
        else if (ref_ok_held)                           hold <= recal_held;
        else if (lost && count == 4'd15 && period == 4'd1) hold <= 1'b0;
    end

    // Keep window A's verdict for the end of the check
    always_ff @(posedge clk_int) begin
        if (checking && count == 4'd15 && period == WINDOW_A) gm_low <= !dec;
    end

    // Step the count, the period, the search and the checks.
    // The clock generator retimes each request on an edge of its delay line, so every
    // request here changes at the clock edge, while the delay line is idle.
    always_ff @(posedge clk_int or negedge reset_n) begin
        if (!reset_n) begin
            count      <= 4'd0;
            period     <= 4'd0;
            code       <= FIRST_TRIAL;
            lock       <= 1'b0;
            cal_en     <= 1'b0;
            rst_req    <= 1'b0;
            dump_req   <= 1'b0;
            run_req    <= 1'b0;
            flip_req   <= 1'b0;
            swap_req   <= 1'b0;
            strobe_req <= 1'b0;
            chop       <= 1'b0;
            up         <= 1'b0;
            down       <= 1'b0;
        end else if (lock && !ref_ok_held) begin

            // Abort a check at once on a lost ref_ok, keeping the code and lock
            if (!lost) begin
                count  <= 4'd0;
                period <= 4'd0;
            end else begin
                count  <= count_next;
                if (count == 4'd15) period <= period + 4'd1;
            end
            cal_en     <= 1'b0;
            rst_req    <= 1'b0;
            dump_req   <= 1'b0;
            run_req    <= 1'b0;
            flip_req   <= 1'b0;
            swap_req   <= 1'b0;
            strobe_req <= 1'b0;
            chop       <= 1'b0;
            up         <= 1'b0;
            down       <= 1'b0;
        end else if (!lock || checking) begin
            if (!cal_en) begin
                cal_en   <= 1'b1;
                count    <= 4'd0;
                rst_req  <= 1'b1;
                dump_req <= 1'b1;
                run_req  <= 1'b1;
            end else begin
                count <= count_next;

                // Hold the replica on its dump from the window's end through reset,
                // so that reset and dump never change on the same edge
                rst_req  <= count_next <= 4'd2;
                dump_req <= count_next == 4'd15 || count_next <= 4'd2;

                // Stop the phases after the window, resume them before reset ends
                run_req <= count_next != 4'd15;

                // Chop and flip for counts 6 to 11, swap the mirror from 9 until reset
                flip_req   <= count_next >= 4'd6 && count_next <= 4'd11;
                chop       <= count_next >= 4'd6 && count_next <= 4'd11;
                swap_req   <= count_next >= 4'd9;
                strobe_req <= count_next == 4'd15;

                if (count == 4'd15) begin
                    period <= period + 4'd1;

                    if (!lock) begin

                        // Search
                        if (period >= SETTLE_PERIODS) code <= decided;

                        // Hold the code and stop the sequence after bit 0
                        if (period == LAST_PERIOD) begin
                            lock       <= 1'b1;
                            period     <= 4'd0;
                            cal_en     <= 1'b0;
                            rst_req    <= 1'b0;
                            dump_req   <= 1'b0;
                            run_req    <= 1'b0;
                            flip_req   <= 1'b0;
                            swap_req   <= 1'b0;
                            strobe_req <= 1'b0;
                            chop       <= 1'b0;
                        end
                    end else if (period == WINDOW_A) begin

                        // Run window B with down
                        up     <= 1'b0;
                        down   <= 1'b1;
                    end else if (period == WINDOW_B) begin

                        // Step one code toward the balance, or hold inside the band
                        if (gm_low) begin
                            if (code != 6'd63) code <= code + 6'd1;
                        end else if (dec) begin
                            if (code != 6'd0) code <= code - 6'd1;
                        end

                        // End the check
                        cal_en     <= 1'b0;
                        rst_req    <= 1'b0;
                        dump_req   <= 1'b0;
                        run_req    <= 1'b0;
                        flip_req   <= 1'b0;
                        swap_req   <= 1'b0;
                        strobe_req <= 1'b0;
                        chop       <= 1'b0;
                        down       <= 1'b0;
                    end
                end
            end
        end else if (lost) begin

            // Restart the interval once ref_ok is back
            count  <= 4'd0;
            period <= 4'd0;
        end else if (!recal_held) begin
            period <= 4'd0;
        end else if (starting) begin

            // Start a check, cal_en and up together, up on through the settling periods and window A
            count    <= 4'd0;
            period   <= 4'd0;
            cal_en   <= 1'b1;
            rst_req  <= 1'b1;
            dump_req <= 1'b1;
            run_req  <= 1'b1;
            up       <= 1'b1;
        end else begin
            count <= count_next;
            if (count == 4'd15) period <= period + 4'd1;
        end
    end

    assign trim = code;

endmodule

// ARKOSE-BIAS calibration sequencer and SAR

module ab_sar #(
    // Wait two bit periods after cal_en before the first decision. The window that starts one
    // period after cal_en still clips at ss, -20 C, while the one after two reads within the
    // period-to-period scatter of the settled windows (settling bench).
    parameter logic [3:0] SETTLE_PERIODS = 4'd2
) (
    input  logic       clk_int,
    input  logic       en,
    input  logic       ref_ok,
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
    output logic       chop
);

    localparam logic [5:0] FIRST_TRIAL = 6'b100000;
    localparam logic [3:0] LAST_PERIOD = SETTLE_PERIODS + 4'd5;

    logic       reset_n_raw;
    logic       reset_n;
    logic [1:0] sync;
    logic [3:0] count;
    logic [3:0] period;
    logic [5:0] code;
    logic [2:0] bit_index;
    logic [5:0] decided;
    logic [3:0] count_next;

    // Assert reset at once, release it through two flops
    assign reset_n_raw = en & ref_ok;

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

    // Step the count, the period and the search.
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
        end else if (!lock) begin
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

                    if (period >= SETTLE_PERIODS) code <= decided;

                    // Hold the code and stop the sequence after bit 0
                    if (period == LAST_PERIOD) begin
                        lock       <= 1'b1;
                        cal_en     <= 1'b0;
                        rst_req    <= 1'b0;
                        dump_req   <= 1'b0;
                        run_req    <= 1'b0;
                        flip_req   <= 1'b0;
                        swap_req   <= 1'b0;
                        strobe_req <= 1'b0;
                        chop       <= 1'b0;
                    end
                end
            end
        end
    end

    assign trim = code;

endmodule

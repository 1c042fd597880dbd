// ==============================================================================
//  lcvco_trim.sv   Counting binary search of the bank code
// ==============================================================================

`timescale 1ns/1ps

module lcvco_trim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trim,
    input  logic       start,
    input  logic       ck4,
    input  logic [4:0] fuse,
    input  logic       update,
    input  logic       amp_high,
    input  logic       amp_low,
    output logic [4:0] bank,
    output logic [4:0] code,
    output logic       done,
    output logic       miss,
    output logic [2:0] amp
);

    // window cycles and counts
    localparam logic [7:0]  COUNT_FIRST = 8'd16;
    localparam logic [7:0]  COUNT_AFTER = 8'd144;
    localparam logic [7:0]  READ_CYCLE  = 8'd147;
    localparam logic [10:0] TARGET      = 11'd1280;
    localparam logic [10:0] FULL        = 11'd2047;
    localparam logic [11:0] PAIR_SUM    = 12'd2560;
    localparam logic [2:0]  LAST_BIT    = 3'd4;
    localparam logic [2:0]  CODE_ZERO   = 3'd5;

    logic        reset_n;
    logic [1:0]  reset_pipe;
    logic [1:0]  trim_pipe;
    logic [2:0]  start_pipe;
    logic        trim_q;
    logic        start_edge;
    logic        awake;
    logic [1:0]  awake_pipe;
    logic        awake_q;
    logic        amp_clear_n;

    logic        running;
    logic [2:0]  window;
    logic [7:0]  cycle;
    logic [4:0]  search;
    logic [10:0] count_kept;
    logic [10:0] count_dropped;
    logic        counter_clear;
    logic        counter_enable;

    logic [1:0]  enable_pipe;
    logic [10:0] count;

    // ------------------------------------------------------------------------
    //  Reset and input synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            trim_pipe  <= 2'b00;
            start_pipe <= 3'b000;
        end else begin
            trim_pipe  <= {trim_pipe[0], trim};
            start_pipe <= {start_pipe[1:0], start};
        end

    // A search begins on the rising edge of start, so a start held high
    // begins one search only.
    assign trim_q     = trim_pipe[1];
    assign start_edge = start_pipe[1] & ~start_pipe[2];

    // EN low clears awake at once, so a sleep shorter than a reference
    // cycle still reaches the search through the synchroniser.
    always_ff @(posedge clk_ref or negedge en)
        if (!en) awake <= 1'b0;
        else     awake <= 1'b1;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) awake_pipe <= 2'b00;
        else          awake_pipe <= {awake_pipe[0], awake};

    assign awake_q = awake_pipe[1];

    // ------------------------------------------------------------------------
    //  Amplitude loop
    // ------------------------------------------------------------------------

    // The loop is cleared straight from awake, so the tail takes the strong
    // reset code as soon as EN falls and still has it when the oscillator
    // restarts. awake rises on a clk_ref edge, so the release is synchronous.
    assign amp_clear_n = reset_n & awake;

    lcvco_amp amplitude (
        .clk_ref  (clk_ref),
        .clear_n  (amp_clear_n),
        .hold     (running),
        .update   (update),
        .amp_high (amp_high),
        .amp_low  (amp_low),
        .amp      (amp)
    );

    // ------------------------------------------------------------------------
    //  Bank source
    // ------------------------------------------------------------------------

    // The fuses stay unregistered so that the bank holds the fused code from
    // power-up and through reset, with no clock.
    assign bank = trim_q ? search : fuse;

    // ------------------------------------------------------------------------
    //  CK4 counter
    // ------------------------------------------------------------------------

    // counter_clear is a clk_ref flop used as an asynchronous clear, so the
    // count returns to 0 with CK4 stopped. It is released with the enable
    // still low in this domain, so no counter flop sees its D change there.
    always_ff @(posedge ck4 or posedge counter_clear)
        if (counter_clear) begin
            enable_pipe <= 2'b00;
            count       <= '0;
        end else begin
            enable_pipe <= {enable_pipe[0], counter_enable};
            if (enable_pipe[1] && count != FULL)
                count <= count + 11'd1;
        end

    // ------------------------------------------------------------------------
    //  Search
    // ------------------------------------------------------------------------

    logic        running_next;
    logic [2:0]  window_next;
    logic [7:0]  cycle_next;
    logic [4:0]  search_next;
    logic [10:0] kept_next;
    logic [10:0] dropped_next;
    logic [4:0]  code_next;
    logic        done_next;
    logic        miss_next;
    logic [4:0]  trial_bit;
    logic [4:0]  kept_bits;
    logic        passed;
    logic [10:0] read_kept;
    logic [10:0] read_dropped;
    logic [11:0] pair_sum;

    always_comb begin
        running_next = running;
        window_next  = window;
        cycle_next   = cycle;
        search_next  = search;
        kept_next    = count_kept;
        dropped_next = count_dropped;
        code_next    = code;
        done_next    = done;
        miss_next    = miss;

        // count is read only in the read cycle, when CK4's domain is quiet
        trial_bit    = 5'b10000 >> window;
        passed       = count >= TARGET;
        kept_bits    = passed ? search : search & ~trial_bit;
        read_kept    = passed ? count : count_kept;
        read_dropped = passed ? count_dropped : count;
        pair_sum     = {1'b0, read_kept} + {1'b0, read_dropped};

        if (!trim_q) begin
            running_next = 1'b0;
        end else if (!running) begin
            if (start_edge) begin
                running_next = 1'b1;
                window_next  = 3'd0;
                cycle_next   = 8'd0;
                search_next  = 5'b10000;
                done_next    = 1'b0;
                miss_next    = 1'b0;
            end
        end else if (!awake_q) begin
            // CK4 stops within nanoseconds of EN falling, so a window in
            // which the macro slept is begun again, not resumed, and its
            // first 16 cycles give the oscillator time to restart.
            cycle_next = 8'd0;
        end else if (cycle != READ_CYCLE) begin
            cycle_next = cycle + 8'd1;
        end else begin
            cycle_next   = 8'd0;
            kept_next    = read_kept;
            dropped_next = read_dropped;

            if (window < LAST_BIT) begin
                window_next = window + 3'd1;
                search_next = kept_bits | (trial_bit >> 1);
            end else if (window == LAST_BIT && kept_bits == 5'd0) begin
                window_next = CODE_ZERO;
                search_next = 5'd0;
            end else begin
                running_next = 1'b0;
                done_next    = 1'b1;

                // c is nearer when count_c - 1280 <= 1280 - count_c+1, that
                // is when the pair sums to 2560 or less, so a tie keeps c.
                // kept_bits is 0 in the code 0 window.
                if ((window == CODE_ZERO && !passed) || kept_bits == 5'd31) begin
                    miss_next = 1'b1;
                    code_next = kept_bits;
                end else if (pair_sum <= PAIR_SUM) begin
                    code_next = kept_bits;
                end else begin
                    code_next = kept_bits + 5'd1;
                end
                search_next = code_next;
            end
        end
    end

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            running        <= 1'b0;
            window         <= 3'd0;
            cycle          <= 8'd0;
            search         <= 5'd0;
            count_kept     <= 11'd0;
            count_dropped  <= 11'd0;
            code           <= 5'd0;
            done           <= 1'b0;
            miss           <= 1'b0;
            counter_clear  <= 1'b1;
            counter_enable <= 1'b0;
        end else begin
            running        <= running_next;
            window         <= window_next;
            cycle          <= cycle_next;
            search         <= search_next;
            count_kept     <= kept_next;
            count_dropped  <= dropped_next;
            code           <= code_next;
            done           <= done_next;
            miss           <= miss_next;
            counter_clear  <= !running_next || cycle_next < COUNT_FIRST - 8'd1;
            counter_enable <= running_next && cycle_next >= COUNT_FIRST
                              && cycle_next < COUNT_AFTER;
        end

endmodule

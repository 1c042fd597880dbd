// ==============================================================================
//  lcvco_amp.sv   Tail current code from the swing comparators
// ==============================================================================

`timescale 1ns/1ps

module lcvco_amp (
    input  logic       clk_ref,
    input  logic       clear_n,
    input  logic       hold,
    input  logic       update,
    input  logic       amp_high,
    input  logic       amp_low,
    output logic [2:0] amp
);

    localparam logic [2:0] RESET_CODE  = 3'd5;
    localparam logic [2:0] CODE_MAX    = 3'd7;
    localparam logic [3:0] STEP_CYCLES = 4'd8;

    logic [1:0] high_pipe;
    logic [1:0] low_pipe;
    logic [2:0] update_pipe;
    logic       high_q;
    logic       low_q;
    logic       update_edge;

    logic       free;
    logic [3:0] settle;
    logic       sampled;
    logic       step_down;
    logic       step_up;
    logic       in_window;
    logic [2:0] amp_next;

    // ------------------------------------------------------------------------
    //  Input synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge clear_n)
        if (!clear_n) begin
            high_pipe   <= 2'b00;
            low_pipe    <= 2'b00;
            update_pipe <= 3'b000;
        end else begin
            high_pipe   <= {high_pipe[0], amp_high};
            low_pipe    <= {low_pipe[0], amp_low};
            update_pipe <= {update_pipe[1:0], update};
        end

    // An update held high steps the code once only.
    assign high_q      = high_pipe[1];
    assign low_q       = low_pipe[1];
    assign update_edge = update_pipe[1] & ~update_pipe[2];

    // ------------------------------------------------------------------------
    //  Next code
    // ------------------------------------------------------------------------

    // Both flags high is no valid reading. It steps neither way and does not
    // count as a sample in the window, so the free mode carries on.
    assign step_down = high_q & ~low_q;
    assign step_up   = low_q & ~high_q;
    assign in_window = ~high_q & ~low_q;

    always_comb begin
        amp_next = amp;
        if (step_down && amp != 3'd0)
            amp_next = amp - 3'd1;
        else if (step_up && amp != CODE_MAX)
            amp_next = amp + 3'd1;
    end

    // ------------------------------------------------------------------------
    //  Free stepping and tracking
    // ------------------------------------------------------------------------

    // The flags are read once every STEP_CYCLES cycles, counted from the
    // clear, the last read and the end of a trim search, so the swing and the
    // detector have settled on the code before it is judged. By the first
    // read the synchronisers hold real comparator levels.
    assign sampled = settle == STEP_CYCLES - 4'd1;

    always_ff @(posedge clk_ref or negedge clear_n)
        if (!clear_n) begin
            free   <= 1'b1;
            settle <= 4'd0;
            amp    <= RESET_CODE;
        end else if (hold) begin
            settle <= 4'd0;
        end else if (free) begin
            settle <= sampled ? 4'd0 : settle + 4'd1;
            if (sampled) begin
                amp <= amp_next;
                if (in_window)
                    free <= 1'b0;
            end
        end else if (update_edge) begin
            amp <= amp_next;
        end

endmodule

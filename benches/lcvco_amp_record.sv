// ==============================================================================
//  lcvco_amp_record.sv   Trim logic for d_cosim, amplitude loop closed
// ==============================================================================

`timescale 1ns/1ps

// d_cosim joins its first input and output bits to the most significant bits
// of the vectors, so the concatenations below are in deck order. The code
// log is the file CODES_FILE, given when the bench is compiled, and it is
// flushed at once so that a run that is stopped still leaves its steps.
module lcvco_amp_record (
    input  wire [4:0] inputs,
    output wire [3:0] outputs
);

    wire       clk_ref, rst_n, en, amp_high, amp_low;
    wire [2:0] amp;
    wire       settled;
    integer    log;

    assign {clk_ref, rst_n, en, amp_high, amp_low} = inputs;

    // free is unknown until the first clear, which must not read as settled
    assign settled = logic_under_test.amplitude.free === 1'b0;
    assign outputs = {amp, settled};

    lcvco_trim logic_under_test (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .en       (en),
        .trim     (1'b0),
        .start    (1'b0),
        .ck4      (1'b0),
        .fuse     (5'd0),
        .update   (1'b0),
        .amp_high (amp_high),
        .amp_low  (amp_low),
        .bank     (),
        .code     (),
        .done     (),
        .miss     (),
        .amp      (amp)
    );

    initial log = $fopen(`CODES_FILE, "w");

    // code changes
    always @(amp) begin
        $fdisplay(log, "%0.3f code %0d", $realtime, amp);
        $fflush(log);
    end

    // flag reads of the free mode, before the code steps on them
    always @(posedge clk_ref)
        if (logic_under_test.amplitude.free === 1'b1 && !logic_under_test.running
                && logic_under_test.amplitude.sampled) begin
            $fdisplay(log, "%0.3f read code %0d high %0d low %0d", $realtime, amp,
                      logic_under_test.amplitude.high_q, logic_under_test.amplitude.low_q);
            $fflush(log);
        end

endmodule

// ==============================================================================
//  lcvco_amp_cosim.sv   Trim logic wrapped for the amplitude loop
// ==============================================================================

`timescale 1ns/1ps

// d_cosim joins its first input and output bits to the most significant bits
// of the vectors, so the concatenations below are in deck order.
module lcvco_amp_cosim (
    input  wire [4:0] inputs,
    output wire [2:0] outputs
);

    wire       clk_ref, rst_n, update, amp_high, amp_low;
    wire [2:0] amp;

    assign {clk_ref, rst_n, update, amp_high, amp_low} = inputs;
    assign outputs = amp;

    // No search, so the loop steps freely from its reset code until the
    // swing first lies inside the window, and then only on update pulses.

    lcvco_trim logic_under_test (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .en       (1'b1),
        .trim     (1'b0),
        .start    (1'b0),
        .ck4      (1'b0),
        .fuse     (5'd0),
        .update   (update),
        .amp_high (amp_high),
        .amp_low  (amp_low),
        .bank     (),
        .code     (),
        .done     (),
        .miss     (),
        .amp      (amp)
    );

endmodule

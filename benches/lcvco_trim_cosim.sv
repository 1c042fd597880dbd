// ==============================================================================
//  lcvco_trim_cosim.sv   Trim logic wrapped for d_cosim
// ==============================================================================

`timescale 1ns/1ps

// d_cosim joins its first input and output bits to the most significant bits
// of the vectors, so the concatenations below are in deck order.
module lcvco_trim_cosim (
    input  wire [9:0]  inputs,
    output wire [11:0] outputs
);

    wire       clk_ref, rst_n, trim, start, ck4;
    wire [4:0] fuse, bank, code;
    wire       done, miss;

    assign {clk_ref, rst_n, trim, start, ck4, fuse} = inputs;
    assign outputs = {bank, code, done, miss};

    // The model's own EN pin is tied high in the trim loop's decks, and the
    // logic bench drives this input. The model has no swing comparators, so
    // the amplitude loop sees neither flag and keeps its reset code.

    lcvco_trim logic_under_test (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .en       (1'b1),
        .trim     (trim),
        .start    (start),
        .ck4      (ck4),
        .fuse     (fuse),
        .update   (1'b0),
        .amp_high (1'b0),
        .amp_low  (1'b0),
        .bank     (bank),
        .code     (code),
        .done     (done),
        .miss     (miss),
        .amp      ()
    );

endmodule

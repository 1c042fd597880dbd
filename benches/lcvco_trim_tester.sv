// ==============================================================================
//  lcvco_trim_tester.sv   Trim logic for d_cosim, logging each window
// ==============================================================================

`timescale 1ns/1ps

// The same vectors as lcvco_trim_cosim. Every window's trial code and count
// is written to the file WINDOWS_FILE, given when the bench is compiled
// because ngspice runs in the project's root, and flushed at once, so that a
// run that is stopped still leaves the windows it finished.
module lcvco_trim_tester (
    input  wire [9:0]  inputs,
    output wire [11:0] outputs
);

    wire       clk_ref, rst_n, trim, start, ck4;
    wire [4:0] fuse, bank, code;
    wire       done, miss;
    integer    log;

    assign {clk_ref, rst_n, trim, start, ck4, fuse} = inputs;
    assign outputs = {bank, code, done, miss};

    lcvco_trim logic_under_test (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .trim    (trim),
        .start   (start),
        .ck4     (ck4),
        .fuse    (fuse),
        .bank    (bank),
        .code    (code),
        .done    (done),
        .miss    (miss)
    );

    initial log = $fopen(`WINDOWS_FILE, "w");

    // window reads
    always @(posedge clk_ref)
        if (logic_under_test.running && logic_under_test.cycle == 8'd147) begin
            $fdisplay(log, "%0t window %0d trial %0d count %0d", $time,
                      logic_under_test.window, logic_under_test.search,
                      logic_under_test.count);
            $fflush(log);
        end

    // result
    always @(posedge done) begin
        $fdisplay(log, "%0t done code %0d miss %0d", $time, code, miss);
        $fflush(log);
    end

endmodule

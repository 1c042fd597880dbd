// ==============================================================================
//  lcvco_trim_tester.sv   Trim logic for d_cosim, logging each window
// ==============================================================================

`timescale 1ns/1ps

// lcvco_trim_cosim with a log of every window's trial code and count. The
// log is the file WINDOWS_FILE, given when the bench is compiled because
// ngspice runs in the project's root, and it is flushed at once, so that a
// run that is stopped still leaves the windows it finished.
module lcvco_trim_tester (
    input  wire [9:0]  inputs,
    output wire [11:0] outputs
);

    integer log;

    lcvco_trim_cosim wrapped (
        .inputs  (inputs),
        .outputs (outputs)
    );

    initial log = $fopen(`WINDOWS_FILE, "w");

    // window reads
    always @(posedge wrapped.clk_ref)
        if (wrapped.logic_under_test.running && wrapped.logic_under_test.cycle == 8'd147) begin
            $fdisplay(log, "%0t window %0d trial %0d count %0d", $time,
                      wrapped.logic_under_test.window, wrapped.logic_under_test.search,
                      wrapped.logic_under_test.count);
            $fflush(log);
        end

    // result
    always @(posedge wrapped.done)
        if (wrapped.done === 1'b1) begin
            $fdisplay(log, "%0t done code %0d miss %0d", $time, wrapped.code, wrapped.miss);
            $fflush(log);
        end

endmodule

// ==============================================================================
//  lcvco_trim_tb.sv   Self-checking testbench of the trim logic
// ==============================================================================

`timescale 1ns/1ps

module lcvco_trim_tb;

    localparam real REF_PERIOD  = 1000.0 / 24.0;
    localparam real WINDOW      = 128.0 * REF_PERIOD;
    localparam real TARGET      = 1280.0;
    localparam real DONE_LIMIT  = 37250.0;
    localparam real RUN_LIMIT   = 45000.0;
    localparam real FIVE_WINDOW = 800.0 * REF_PERIOD;

    // A chosen code may sit this many counts farther from the target than the
    // best code, because each measured count is the model's count rounded
    // either way.
    localparam real COUNT_SLACK = 2.0;

    localparam int STOPPED   = 0;
    localparam int FREQUENCY = 1;
    localparam int COUNTS    = 2;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       en      = 1'b1;
    logic       trim    = 1'b0;
    logic       start   = 1'b0;
    logic       ck4     = 1'b0;
    logic [4:0] fuse    = 5'b10110;
    logic [4:0] bank;
    logic [4:0] code;
    logic       done;
    logic       miss;

    lcvco_trim dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .en      (en),
        .trim    (trim),
        .start   (start),
        .ck4     (ck4),
        .fuse    (fuse),
        .bank    (bank),
        .code    (code),
        .done    (done),
        .miss    (miss)
    );

    int          failures     = 0;
    logic [11:0] unknown_seen = '0;
    logic        clock_run    = 1'b0;

    // ------------------------------------------------------------------------
    //  Reference clock
    // ------------------------------------------------------------------------

    // Edges are placed from an anchor so that rounding to 1 ps never
    // accumulates over a window.
    initial begin : reference
        real anchor;
        int  index;
        forever begin
            clk_ref = 1'b0;
            wait (clock_run);
            anchor = $realtime;
            index  = 0;
            while (clock_run) begin
                index = index + 1;
                #(anchor + index * REF_PERIOD / 2.0 - $realtime) clk_ref = 1'b1;
                index = index + 1;
                #(anchor + index * REF_PERIOD / 2.0 - $realtime) clk_ref = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Oscillator model
    // ------------------------------------------------------------------------

    int   model_mode = STOPPED;
    real  model_scale = 1.0;
    int   model_counts [32];
    event retune;

    // Bank in LSB units, bits 3 and 4 a little heavy to make the steps
    // uneven. Spans 1015 MHz at code 0 to 903 MHz at code 31 with steps of
    // 0.33 to 0.51%.
    function automatic real frequency_mhz(input logic [4:0] setting);
        real units;
        units = 0.0;
        if (setting[0] === 1'b1) units = units + 1.0;
        if (setting[1] === 1'b1) units = units + 2.0;
        if (setting[2] === 1'b1) units = units + 4.0;
        if (setting[3] === 1'b1) units = units + 8.2;
        if (setting[4] === 1'b1) units = units + 16.6;
        return model_scale * 1015.0
               / $sqrt(1.0 + ((1015.0 * 1015.0) / (903.0 * 903.0) - 1.0) / 31.8 * units);
    endfunction

    function automatic real expected_count(input logic [4:0] setting);
        if (model_mode == COUNTS)
            return model_counts[setting];
        else if (model_mode == FREQUENCY)
            return frequency_mhz(setting) * WINDOW / 4000.0;
        else
            return 0.0;
    endfunction

    function automatic int common_divisor(input int first, input int second);
        int rest;
        while (second != 0) begin
            rest   = first % second;
            first  = second;
            second = rest;
        end
        return first;
    endfunction

    always @(bank) -> retune;

    // In count mode the period is the counting window over the wanted count,
    // and the first edge is placed half a phase step after a reference edge.
    // No CK4 edge then comes near a reference edge, so the count is exact.
    initial begin : oscillator
        real anchor;
        real period;
        int  index;
        forever begin
            ck4 = 1'b0;
            if (model_mode == STOPPED || $isunknown(bank)) begin
                @(retune);
            end else begin
                if (model_mode == COUNTS) begin
                    period = WINDOW / model_counts[bank];
                    anchor = $realtime + REF_PERIOD / 2.0
                             * common_divisor(128, model_counts[bank]) / model_counts[bank];
                end else begin
                    period = 4000.0 / frequency_mhz(bank);
                    anchor = $realtime + 0.3;
                end
                index = 0;
                fork : ticking
                    forever begin
                        #(anchor + index * period / 2.0 - $realtime) ck4 = ~ck4;
                        index = index + 1;
                    end
                    @(retune);
                join_any
                disable ticking;
            end
        end
    end

    task automatic model_frequency(input real scale);
        @(posedge clk_ref);
        model_mode  = FREQUENCY;
        model_scale = scale;
        -> retune;
    endtask

    // scale that puts 960 MHz at a fractional code position
    function automatic real scale_at(input real position);
        int  below;
        real fraction;
        real saved;
        real frequency;
        saved       = model_scale;
        model_scale = 1.0;
        below       = $rtoi(position);
        fraction    = position - below;
        frequency   = frequency_mhz(below)
                      - fraction * (frequency_mhz(below) - frequency_mhz(below + 1));
        model_scale = saved;
        return 960.0 / frequency;
    endfunction

    // counts falling by 20 a code, with the pair (pair_low, pair_low + 1) given
    task automatic model_pair(input int pair_low, input int count_low, input int count_high);
        @(posedge clk_ref);
        for (int index = 0; index < 32; index++)
            if (index <= pair_low)
                model_counts[index] = count_low + 20 * (pair_low - index);
            else
                model_counts[index] = count_high - 20 * (index - pair_low - 1);
        model_mode = COUNTS;
        -> retune;
    endtask

    task automatic model_stopped;
        @(posedge clk_ref);
        model_mode = STOPPED;
        -> retune;
    endtask

    // EN low for a while with CK4 stopped at once, and CK4 back 200 ns
    // after EN rises, as the oscillator restarts
    task automatic sleep(input real length, input real scale);
        en         = 1'b0;
        model_mode = STOPPED;
        -> retune;
        #(length) en = 1'b1;
        #200.0;
        model_mode  = FREQUENCY;
        model_scale = scale;
        -> retune;
    endtask

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s", message);
    endtask

    task automatic sample_outputs;
        logic [11:0] outputs;
        outputs = {bank, code, done, miss};
        for (int index = 0; index < 12; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_seen[index] = 1'b1;
    endtask

    always @(bank or code or done or miss)
        if ($realtime > 0.0) sample_outputs();

    task automatic expect_bank(input string name, input logic [4:0] wanted);
        sample_outputs();
        if (bank !== wanted)
            fail($sformatf("%s: bank %b at %0.3f us, expected %b", name, bank,
                           $realtime / 1000.0, wanted));
    endtask

    task automatic expect_idle(input string name);
        sample_outputs();
        if (code !== 5'd0 || done !== 1'b0 || miss !== 1'b0)
            fail($sformatf("%s: code %b done %b miss %b at %0.3f us, expected reset values",
                           name, code, done, miss, $realtime / 1000.0));
    endtask

    // ------------------------------------------------------------------------
    //  Search
    // ------------------------------------------------------------------------

    logic [4:0] found;
    logic       missed;
    real        elapsed;
    real        started;
    real        done_limit = DONE_LIMIT;

    task automatic begin_search;
        @(negedge clk_ref);
        start   = 1'b1;
        started = $realtime;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;
    endtask

    // waits for done, sampled at falling reference edges
    task automatic finish_search(input string name);
        while (done === 1'b1 && $realtime - started < 20.0 * REF_PERIOD)
            @(negedge clk_ref);
        while (done !== 1'b1 && $realtime - started < done_limit + RUN_LIMIT - DONE_LIMIT)
            @(negedge clk_ref);
        found   = code;
        missed  = miss;
        elapsed = $realtime - started;
        if (done !== 1'b1)
            fail($sformatf("%s: done still low %0.3f us after start", name, elapsed / 1000.0));
        else if (elapsed > done_limit)
            fail($sformatf("%s: done %0.3f us after start, limit %0.3f us", name,
                           elapsed / 1000.0, done_limit / 1000.0));
        else if (bank !== code)
            fail($sformatf("%s: bank %b differs from code %b after done", name, bank, code));
        $display("case %-22s code %2d  miss %b  done after %6.3f us", name, found, missed,
                 elapsed / 1000.0);
    endtask

    task automatic search(input string name);
        begin_search();
        finish_search(name);
    endtask

    task automatic expect_windows(input string name, input int windows);
        int used;
        used = elapsed > FIVE_WINDOW ? 6 : 5;
        if (done === 1'b1 && used != windows)
            fail($sformatf("%s: %0d windows used, expected %0d", name, used, windows));
    endtask

    task automatic expect_result(input string name, input logic [4:0] wanted, input logic wanted_miss);
        if (done === 1'b1 && (found !== wanted || missed !== wanted_miss))
            fail($sformatf("%s: code %0d miss %b, expected code %0d miss %b", name, found,
                           missed, wanted, wanted_miss));
    endtask

    // the chosen code against every code of the model
    task automatic expect_nearest(input string name);
        real best;
        real distance;
        int  nearest;
        best    = 1.0e9;
        nearest = 0;
        for (int index = 0; index < 32; index++) begin
            distance = expected_count(index[4:0]) - TARGET;
            if (distance < 0.0) distance = -distance;
            if (distance < best) begin
                best    = distance;
                nearest = index;
            end
        end
        distance = expected_count(found) - TARGET;
        if (distance < 0.0) distance = -distance;
        if (done === 1'b1 && (missed !== 1'b0 || distance > best + COUNT_SLACK))
            fail($sformatf("%s: code %0d (%0.2f counts off) miss %b, nearest is %0d (%0.2f counts off)",
                           name, found, distance, missed, nearest, best));
    endtask

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------

    // target positions, each 0.2 of a step from a code
    function automatic real position(input int index);
        case (index)
            0:       return 2.2;
            1:       return 6.8;
            2:       return 11.2;
            3:       return 15.8;
            4:       return 19.2;
            5:       return 24.8;
            6:       return 28.2;
            default: return 30.8;
        endcase
    endfunction

    initial begin : cases
        // Power-up with the fuses set and trim low. rst_n goes low through a
        // nonblocking assignment so that every flop already waits on its edge.
        rst_n <= 1'b0;

        #1.0;
        for (int index = 0; index < 8; index++) begin
            expect_bank("power-up, no clock", fuse);
            expect_idle("power-up, no clock");
            #25.0;
        end

        fuse = 5'b01001;
        #1.0;
        expect_bank("power-up, fuse change", fuse);

        trim = 1'b1;
        #50.0;
        expect_bank("power-up, trim high, no clock", fuse);
        expect_idle("power-up, trim high, no clock");

        clock_run = 1'b1;
        repeat (12) begin
            @(negedge clk_ref);
            expect_bank("reset, clock running", fuse);
            expect_idle("reset, clock running");
        end

        #7.0 rst_n = 1'b1;
        repeat (20) @(negedge clk_ref) sample_outputs();
        expect_bank("after reset, trim high", 5'd0);
        expect_idle("after reset, trim high");

        // ordinary targets
        for (int index = 0; index < 8; index++) begin
            model_frequency(scale_at(position(index)));
            search($sformatf("target at %0.1f", position(index)));
            expect_nearest($sformatf("target at %0.1f", position(index)));
            expect_windows($sformatf("target at %0.1f", position(index)), 5);
        end

        // bracket (0, 1), six windows
        model_frequency(scale_at(0.2));
        search("target at 0.2");
        expect_result("target at 0.2", 5'd0, 1'b0);
        expect_windows("target at 0.2", 6);

        model_frequency(scale_at(0.8));
        search("target at 0.8");
        expect_result("target at 0.8", 5'd1, 1'b0);
        expect_windows("target at 0.8", 6);

        // not bracketed
        model_frequency(975.0 / 903.0);
        search("code 31 too fast");
        expect_result("code 31 too fast", 5'd31, 1'b1);
        expect_windows("code 31 too fast", 5);

        model_frequency(940.0 / 1015.0);
        search("code 0 too slow");
        expect_result("code 0 too slow", 5'd0, 1'b1);
        expect_windows("code 0 too slow", 6);

        // exact counts at the ends
        model_pair(0, 1280, 1275);
        search("code 0 at 1280");
        expect_result("code 0 at 1280", 5'd0, 1'b0);

        model_pair(-1, 0, 1279);
        search("code 0 at 1279");
        expect_result("code 0 at 1279", 5'd0, 1'b1);

        model_pair(30, 1285, 1279);
        search("code 31 at 1279");
        expect_result("code 31 at 1279", 5'd31, 1'b0);

        // ties keep the lower code, one count either way decides
        model_pair(12, 1290, 1270);
        search("tie at 12");
        expect_result("tie at 12", 5'd12, 1'b0);

        model_pair(11, 1290, 1270);
        search("tie at 11");
        expect_result("tie at 11", 5'd11, 1'b0);

        model_pair(15, 1290, 1270);
        search("tie at 15");
        expect_result("tie at 15", 5'd15, 1'b0);

        model_pair(0, 1290, 1270);
        search("tie at 0");
        expect_result("tie at 0", 5'd0, 1'b0);
        expect_windows("tie at 0", 6);

        model_pair(12, 1290, 1269);
        search("12 one count nearer");
        expect_result("12 one count nearer", 5'd12, 1'b0);

        model_pair(12, 1291, 1270);
        search("13 one count nearer");
        expect_result("13 one count nearer", 5'd13, 1'b0);

        model_pair(15, 1290, 1269);
        search("15 one count nearer");
        expect_result("15 one count nearer", 5'd15, 1'b0);

        model_pair(15, 1291, 1270);
        search("16 one count nearer");
        expect_result("16 one count nearer", 5'd16, 1'b0);

        model_pair(0, 1291, 1270);
        search("1 one count nearer");
        expect_result("1 one count nearer", 5'd1, 1'b0);

        // A wrapping counter would read about 360 to 660 here and end at
        // code 0 as too slow.
        model_frequency(2.0);
        search("counter saturated");
        expect_result("counter saturated", 5'd31, 1'b1);

        model_stopped();
        search("no ck4");
        expect_result("no ck4", 5'd0, 1'b1);
        expect_windows("no ck4", 6);

        // CK4 stops after the first window has counted 1600. Every later
        // window must read 0, so (16, 17) is the pair and 16 is kept.
        model_pair(31, 1300, 0);
        begin_search();
        #(147.0 * REF_PERIOD - ($realtime - started));
        model_stopped();
        finish_search("ck4 stops in a search");
        expect_result("ck4 stops in a search", 5'd16, 1'b0);

        // reset in the third window
        model_frequency(scale_at(9.2));
        begin_search();
        #12000.0;
        @(negedge clk_ref);
        #9.0 rst_n = 1'b0;
        #1.0;
        expect_bank("reset mid-search", fuse);
        expect_idle("reset mid-search");
        #500.0;
        expect_bank("reset mid-search, held", fuse);
        expect_idle("reset mid-search, held");
        rst_n = 1'b1;
        repeat (6) @(negedge clk_ref);
        expect_bank("after reset mid-search", 5'd0);
        #(2.0 * 148.0 * REF_PERIOD);
        if (done !== 1'b0)
            fail("after reset mid-search: done rose with no start");
        search("after reset mid-search");
        expect_nearest("after reset mid-search");

        // start again in the third window
        model_frequency(scale_at(21.2));
        begin_search();
        #14000.0;
        @(negedge clk_ref) start = 1'b1;
        repeat (3) @(negedge clk_ref);
        start = 1'b0;
        finish_search("start mid-search");
        expect_nearest("start mid-search");
        expect_windows("start mid-search", 5);

        // EN low while a window counts: the window begins again, one
        // window later than an undisturbed search
        done_limit = DONE_LIMIT + 148.0 * REF_PERIOD + 2000.0;
        model_frequency(scale_at(13.2));
        begin_search();
        #((2.0 * 148.0 + 80.0) * REF_PERIOD - ($realtime - started));
        sleep(1500.0, scale_at(13.2));
        finish_search("EN low in a window");
        expect_nearest("EN low in a window");

        // a sleep shorter than a reference cycle
        model_frequency(scale_at(25.8));
        begin_search();
        #((148.0 + 100.0) * REF_PERIOD + 7.0 - ($realtime - started));
        sleep(10.0, scale_at(25.8));
        finish_search("EN pulse of 10 ns");
        expect_nearest("EN pulse of 10 ns");

        // EN low after the count closed and before its read
        model_frequency(scale_at(4.8));
        begin_search();
        #((3.0 * 148.0 + 145.0) * REF_PERIOD - ($realtime - started));
        sleep(100.0, scale_at(4.8));
        finish_search("EN low before a read");
        expect_nearest("EN low before a read");

        // EN low for the whole of a search and beyond the done limit
        model_frequency(scale_at(17.2));
        begin_search();
        #(100.0 * REF_PERIOD);
        en         = 1'b0;
        model_mode = STOPPED;
        -> retune;
        #(DONE_LIMIT);
        if (done !== 1'b0)
            fail("EN low through a search: done rose while asleep");
        en = 1'b1;
        #200.0;
        model_frequency(scale_at(17.2));
        done_limit = 2.0 * DONE_LIMIT + 1000.0;
        finish_search("EN low through a search");
        expect_nearest("EN low through a search");
        done_limit = DONE_LIMIT;

        // EN low with no search running leaves every output alone
        @(negedge clk_ref);
        begin : idle_sleep
            logic [4:0] held_bank;
            logic [4:0] held_code;
            held_bank = bank;
            held_code = code;
            en = 1'b0;
            repeat (20) @(negedge clk_ref);
            en = 1'b1;
            repeat (5) @(negedge clk_ref);
            expect_bank("EN low while idle", held_bank);
            if (code !== held_code || done !== 1'b1)
                fail("EN low while idle: the result changed");
        end

        // fused part, trim low, reset with the clock stopped
        trim = 1'b0;
        fuse = 5'b10110;
        repeat (3) @(negedge clk_ref);
        expect_bank("fused, trim low", fuse);
        clock_run = 1'b0;
        #(2.0 * REF_PERIOD);
        rst_n = 1'b0;
        for (int index = 0; index < 8; index++) begin
            #50.0;
            expect_bank("fused, reset, no clock", fuse);
            expect_idle("fused, reset, no clock");
        end
        rst_n = 1'b1;
        #100.0;
        expect_bank("fused, released, no clock", fuse);
        clock_run = 1'b1;
        repeat (10) begin
            @(negedge clk_ref);
            expect_bank("fused, clock running", fuse);
            expect_idle("fused, clock running");
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

    // a bench that hangs prints no summary
    initial begin
        #5000000.0;
        $display("FAIL bench did not finish within 5 ms");
        $fatal(1);
    end

endmodule

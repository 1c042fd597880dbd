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
    localparam int  STEP_CYCLES = 8;
    localparam logic [2:0] AMP_RESET = 3'd5;

    // A chosen code may sit this many counts farther from the target than the
    // best code, because each measured count is the model's count rounded
    // either way.
    localparam real COUNT_SLACK = 2.0;

    localparam int STOPPED   = 0;
    localparam int FREQUENCY = 1;
    localparam int COUNTS    = 2;

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       en       = 1'b1;
    logic       trim     = 1'b0;
    logic       start    = 1'b0;
    logic       ck4      = 1'b0;
    logic [4:0] fuse     = 5'b10110;
    logic       update   = 1'b0;
    logic       amp_high = 1'b0;
    logic       amp_low  = 1'b0;
    logic [4:0] bank;
    logic [4:0] code;
    logic       done;
    logic       miss;
    logic [2:0] amp;

    lcvco_trim dut (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .en       (en),
        .trim     (trim),
        .start    (start),
        .ck4      (ck4),
        .fuse     (fuse),
        .update   (update),
        .amp_high (amp_high),
        .amp_low  (amp_low),
        .bank     (bank),
        .code     (code),
        .done     (done),
        .miss     (miss),
        .amp      (amp)
    );

    int          failures     = 0;
    logic [14:0] unknown_seen = '0;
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
    //  Swing comparators
    // ------------------------------------------------------------------------

    localparam int FLAGS_DRIVEN   = 0;
    localparam int FLAGS_DETECTOR = 1;
    localparam int DETECTOR_LAG   = 5;

    int         flag_mode   = FLAGS_DRIVEN;
    logic       want_high   = 1'b0;
    logic       want_low    = 1'b0;
    int         window_code = 4;
    logic [2:0] code_seen [DETECTOR_LAG];

    // The flags change 2 ns after a rising reference edge and hold for the
    // cycle. In detector mode the swing is in the window at window_code
    // alone, and the detector sees the code of five edges before, which is
    // as late as the step spacing allows.
    always @(posedge clk_ref) begin
        #2.0;
        for (int index = DETECTOR_LAG - 1; index > 0; index--)
            code_seen[index] = code_seen[index - 1];
        code_seen[0] = amp;
        if (flag_mode == FLAGS_DETECTOR) begin
            amp_high = code_seen[DETECTOR_LAG - 1] > window_code;
            amp_low  = code_seen[DETECTOR_LAG - 1] < window_code;
        end else begin
            amp_high = want_high;
            amp_low  = want_low;
        end
    end

    // Every change of the amplitude code while awake and out of reset is one
    // step, and no two steps come closer than the step spacing.
    real        amp_changed = 0.0;
    int         amp_steps   = 0;
    logic [2:0] amp_last    = AMP_RESET;

    always @(amp) begin
        if (rst_n === 1'b1 && en === 1'b1 && !$isunknown(amp) && !$isunknown(amp_last)) begin
            amp_steps = amp_steps + 1;
            if (int'(amp) - int'(amp_last) != 1 && int'(amp_last) - int'(amp) != 1)
                fail($sformatf("amplitude code from %0d to %0d at %0.3f us, more than one step",
                               amp_last, amp, $realtime / 1000.0));
            if ($realtime - amp_changed < STEP_CYCLES * REF_PERIOD - 1.0)
                fail($sformatf("amplitude steps %0.1f ns apart at %0.3f us", $realtime - amp_changed,
                               $realtime / 1000.0));
        end
        amp_changed = $realtime;
        amp_last    = amp;
    end

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s", message);
    endtask

    task automatic sample_outputs;
        logic [14:0] outputs;
        outputs = {bank, code, done, miss, amp};
        for (int index = 0; index < 15; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_seen[index] = 1'b1;
    endtask

    always @(bank or code or done or miss or amp)
        if ($realtime > 0.0) sample_outputs();

    task automatic expect_bank(input string name, input logic [4:0] wanted);
        sample_outputs();
        if (bank !== wanted)
            fail($sformatf("%s: bank %b at %0.3f us, expected %b", name, bank,
                           $realtime / 1000.0, wanted));
    endtask

    task automatic expect_idle(input string name);
        sample_outputs();
        if (code !== 5'd0 || done !== 1'b0 || miss !== 1'b0 || amp !== AMP_RESET)
            fail($sformatf("%s: code %b done %b miss %b amp %b at %0.3f us, expected reset values",
                           name, code, done, miss, amp, $realtime / 1000.0));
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
    //  Amplitude loop
    // ------------------------------------------------------------------------

    task automatic expect_amp(input string name, input int wanted);
        sample_outputs();
        if (amp !== wanted[2:0])
            fail($sformatf("%s: amp %b at %0.3f us, expected %0d", name, amp,
                           $realtime / 1000.0, wanted));
    endtask

    task automatic set_flags(input logic high, input logic low);
        want_high = high;
        want_low  = low;
    endtask

    // waits at falling edges for the code to leave its value
    task automatic expect_change(input string name, input int wanted, input int limit);
        logic [2:0] previous;
        int         waited;
        previous = amp;
        waited = 0;
        while (amp === previous && waited < limit) begin
            @(negedge clk_ref);
            waited = waited + 1;
        end
        expect_amp($sformatf("%s, after %0d cycles", name, waited), wanted);
    endtask

    // from a step just seen, one more step every STEP_CYCLES cycles
    task automatic expect_spaced(input string name, input int direction, input int steps);
        int previous;
        for (int step = 0; step < steps; step++) begin
            previous = amp;
            repeat (STEP_CYCLES - 1) @(negedge clk_ref);
            expect_amp($sformatf("%s, before step %0d", name, step + 1), previous);
            @(negedge clk_ref);
            expect_amp($sformatf("%s, step %0d", name, step + 1), previous + direction);
        end
    endtask

    task automatic expect_held(input string name, input int cycles);
        int previous;
        previous = amp;
        repeat (cycles) begin
            @(negedge clk_ref);
            expect_amp(name, previous);
        end
    endtask

    // an update pulse, then time for its step to settle
    task automatic pulse_update(input int cycles);
        @(negedge clk_ref) update = 1'b1;
        repeat (cycles) @(negedge clk_ref);
        update = 1'b0;
        repeat (12) @(negedge clk_ref);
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

        // --------------------------------------------------------------------
        //  Amplitude loop
        // --------------------------------------------------------------------

        // free mode from reset, down with amp_high
        rst_n = 1'b0;
        set_flags(1'b1, 1'b0);
        #100.0;
        expect_amp("amp reset", AMP_RESET);
        @(negedge clk_ref) rst_n = 1'b1;
        expect_change("free, first step down", AMP_RESET - 1, 2 * STEP_CYCLES);
        expect_spaced("free, stepping down", -1, AMP_RESET - 1);
        expect_held("free, clamped at 0", 4 * STEP_CYCLES);

        // up with amp_low, the flags swapped on one edge
        set_flags(1'b0, 1'b1);
        expect_change("free, first step up", 1, STEP_CYCLES + 1);
        expect_spaced("free, stepping up", 1, 6);
        expect_held("free, clamped at 7", 4 * STEP_CYCLES);

        // Both flags high hold the code and leave the free mode running,
        // which the next step down shows.
        set_flags(1'b1, 1'b1);
        expect_held("free, both flags high", 4 * STEP_CYCLES);
        set_flags(1'b1, 1'b0);
        expect_change("free, down after both flags", 6, STEP_CYCLES + 1);
        $display("case %-22s amp %0d after %0d steps", "free mode", amp, amp_steps);

        // the window entered, then no step without an update
        set_flags(1'b0, 1'b0);
        repeat (2 * STEP_CYCLES) @(negedge clk_ref);
        set_flags(1'b1, 1'b0);
        expect_held("tracking, high, no update", 6 * STEP_CYCLES);
        set_flags(1'b0, 1'b1);
        expect_held("tracking, low, no update", 6 * STEP_CYCLES);

        // one step an update, however long it is held
        set_flags(1'b1, 1'b0);
        pulse_update(1);
        expect_amp("tracking, update with high", 5);
        pulse_update(40);
        expect_amp("tracking, long update with high", 4);
        set_flags(1'b0, 1'b1);
        pulse_update(3);
        expect_amp("tracking, update with low", 5);
        set_flags(1'b0, 1'b0);
        pulse_update(3);
        expect_amp("tracking, update in the window", 5);
        set_flags(1'b1, 1'b1);
        pulse_update(3);
        expect_amp("tracking, update with both flags", 5);

        // no step in a search, an update included, and none after it
        set_flags(1'b0, 1'b0);
        trim = 1'b1;
        model_frequency(scale_at(9.2));
        begin_search();
        repeat (20) @(negedge clk_ref);
        set_flags(1'b1, 1'b0);
        pulse_update(3);
        expect_amp("search, update with high", 5);
        finish_search("amp held, tracking");
        expect_nearest("amp held, tracking");
        expect_amp("search done, tracking", 5);
        pulse_update(3);
        expect_amp("update after a search", 4);
        pulse_update(3);
        expect_amp("update after a search", 3);

        // rst_n low gives the reset code at once
        #7.0 rst_n = 1'b0;
        #1.0;
        expect_amp("rst_n low", AMP_RESET);

        // A search begun as reset ends holds the free mode until done, and
        // the steps then go on.
        set_flags(1'b0, 1'b1);
        model_frequency(scale_at(22.8));
        @(negedge clk_ref);
        start   = 1'b1;
        rst_n   = 1'b1;
        started = $realtime;
        repeat (6) @(negedge clk_ref);
        start = 1'b0;
        begin : held_search
            int steps;
            steps = amp_steps;
            finish_search("amp held, free");
            expect_nearest("amp held, free");
            expect_amp("search done, free", AMP_RESET);
            if (amp_steps != steps)
                fail("free mode: the code stepped in a search");
        end
        expect_change("free, first step after a search", AMP_RESET + 1, STEP_CYCLES + 1);
        expect_spaced("free, after a search", 1, 1);

        // EN low gives the reset code at once, and the free mode
        set_flags(1'b1, 1'b0);
        expect_change("free, down before a sleep", AMP_RESET + 1, STEP_CYCLES + 1);
        set_flags(1'b0, 1'b0);
        repeat (2 * STEP_CYCLES) @(negedge clk_ref);
        set_flags(1'b1, 1'b0);
        pulse_update(3);
        expect_amp("tracking before a sleep", AMP_RESET);
        pulse_update(3);
        expect_amp("tracking before a sleep", AMP_RESET - 1);
        #7.0 en = 1'b0;
        #1.0;
        expect_amp("EN low", AMP_RESET);
        repeat (10) @(negedge clk_ref);
        expect_amp("EN low, clock running", AMP_RESET);
        set_flags(1'b0, 1'b1);
        en = 1'b1;
        expect_change("free after a sleep", AMP_RESET + 1, STEP_CYCLES + 4);
        expect_spaced("free after a sleep", 1, 1);

        // an EN pulse of 10 ns
        @(negedge clk_ref);
        #7.0 en = 1'b0;
        #10.0 en = 1'b1;
        expect_amp("EN pulse of 10 ns", AMP_RESET);
        expect_change("free after an EN pulse", AMP_RESET + 1, STEP_CYCLES + 4);

        // A detector five cycles late gives no overshoot. The loop settles
        // from the reset code, then follows a new window on updates alone.
        rst_n = 1'b0;
        flag_mode   = FLAGS_DETECTOR;
        window_code = 7;
        repeat (DETECTOR_LAG + 1) @(negedge clk_ref);
        rst_n = 1'b1;
        expect_change("detector, first step", 6, 2 * STEP_CYCLES);
        expect_change("detector, second step", 7, 2 * STEP_CYCLES);
        expect_held("detector, settled", 12 * STEP_CYCLES);
        window_code = 2;
        expect_held("detector, new window, no update", 6 * STEP_CYCLES);
        for (int index = 0; index < 6; index++)
            pulse_update(2);
        expect_amp("detector, after six updates", 2);
        $display("case %-22s amp %0d after %0d steps", "amplitude loop", amp, amp_steps);
        flag_mode = FLAGS_DRIVEN;
        set_flags(1'b0, 1'b0);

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

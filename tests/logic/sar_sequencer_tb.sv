`timescale 1ns/1ps

module sar_sequencer_tb;

    localparam real PERIOD = 1000.0;
    localparam real R_RCAL = 100.0e3;
    localparam real TARGET = 10.0e-6;
    localparam int  DONE_EDGE = 49;
    localparam int  FIRST_STROBE = 24;

    // cases each group must run
    localparam int SWEEP_POINTS = 20;
    localparam int RESET_CASES = 1;
    localparam int SWEEP_CASES = 10 * 2 * SWEEP_POINTS;
    localparam int REACH_CASES = 4;
    localparam int THRESHOLD_CASES = 11;
    localparam int OVERRIDE_CASES = 8;
    localparam int GLITCH_CASES = 7 * 3;
    localparam int VTRIM_CASES = 2 * 2;
    localparam int POWER_DOWN_CASES = 2 + 9 + 3 + 4 + 2;
    localparam int WAKE_EDGE = 18;

    logic       clk = 1'b0;
    logic       por_n = 1'b1;
    logic       en = 1'b1;
    logic       ovr = 1'b0;
    logic [4:0] ovr_code = 5'd0;
    logic [3:0] vtrim = 4'd8;
    real        temp_k = 300.15;
    real        vdd = 3.3;
    real        vrefcal = 1.0;
    real        r_scale = 1.0;
    real        vr_scale = 1.0;
    real        core_offset_v = 0.0;
    real        cmp_offset_v = 0.0;
    logic [4:0] code;
    logic       done;
    real        iout, i_rcal, io;

    // search law gain and the core offset per neper of io, read from the model
    real cal_gain = 0.0;
    real offset_per_neper = 0.0;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer override_failures = 0;  // failures met while the override cases run
    bit     clock_stopped = 1'b0;
    bit     in_override_cases = 1'b0;
    bit     watch_done = 1'b0;
    bit     watch_reset = 1'b0;
    bit     completed = 1'b0;
    integer cases = 0;
    integer edges = 0;
    integer done_edge = -1;
    integer done_falls = 0;
    integer strobes[$];
    integer ovr_low_edges = 0;
    logic   done_before = 1'b0;

    jointroot_system dut (
        .clk(clk), .por_n(por_n), .en(en), .ovr(ovr), .ovr_code(ovr_code), .vtrim(vtrim), .temp_k(temp_k),
        .vdd(vdd), .vrefcal(vrefcal), .r_scale(r_scale), .vr_scale(vr_scale), .core_offset_v(core_offset_v),
        .reg_offset_v(0.0), .x_offset_v(0.0), .i2_error(0.0), .mirror_error(0.0), .cmp_offset_v(cmp_offset_v),
        .code(code), .done(done), .iout(iout), .i_rcal(i_rcal), .io(io)
    );

    always #(PERIOD / 2) if (!clock_stopped) clk = ~clk;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // search law current into rcal at a code, fractional codes allowed
    function automatic real search_current(input real at_code);
        return io * (92.0 + 2.0 * at_code) / 12.0 * cal_gain;
    endfunction

    // io that puts the search law at vrefcal through rcal at a fractional code
    function automatic real io_at(input real position);
        return (vrefcal + cmp_offset_v) / R_RCAL * 12.0 / ((92.0 + 2.0 * position) * cal_gain);
    endfunction

    function automatic real position();
        return ((vrefcal + cmp_offset_v) / R_RCAL * 12.0 / (io * cal_gain) - 92.0) / 2.0;
    endfunction

    // truncating search
    function automatic integer expected_code();
        expected_code = 0;
        for (int c = 0; c < 32; c++)
            if (search_current(c) * R_RCAL <= vrefcal + cmp_offset_v) expected_code = c;
    endfunction

    // one step of the dac, the raw current at code 16 over 62
    function automatic real step();
        return search_current(16) / 62.0;
    endfunction

    // any x or z bit makes the reduction x
    function automatic bit unknown_logic();
        return (^{code, done, dut.cmp_en, dut.cmp_clk, dut.cal}) === 1'bx;
    endfunction

    function automatic bit reset_values();
        return code === 5'd16 && done === 1'b0 && dut.cal === 1'b1 && dut.cmp_en === 1'b0 && dut.cmp_clk === 1'b0;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (in_override_cases) override_failures++;
        $display("FAIL at %0t ns, edge %0d: %s (io %0.6f uA, position %0.3f, code %0d, done %b)",
            $time, edges, what, io * 1.0e6, position(), code, done);
    endtask

    // clock count since reset release
    always @(posedge clk) begin
        edges = edges + 1;
        ovr_low_edges = ovr ? 0 : ovr_low_edges + 1;
    end

    // strobes by the rising clock edge that they follow
    always @(posedge dut.cmp_clk) strobes.push_back(edges);

    // checks at every falling clock edge
    always @(negedge clk) begin
        if (unknown_logic() || iout != iout || i_rcal != i_rcal || io != io) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns: code %b done %b cmp_en %b cmp_clk %b cal %b iout %g i_rcal %g io %g",
                $time, code, done, dut.cmp_en, dut.cmp_clk, dut.cal, iout, i_rcal, io);
        end
        if (done && !done_before) done_edge = edges;
        if (!done && done_before && por_n) done_falls++;
        done_before = done;

        if (watch_reset && !reset_values()) fail("outputs left their reset values while reset is asserted");
        if (en === 1'b0 && (done !== 1'b0 || dut.cmp_en !== 1'b0)) fail("done or cmp_en high while en is low");

        // a done code without override must be the searched one
        if (watch_done && por_n && done && ovr_low_edges >= 3 && code !== expected_code())
            fail($sformatf("done with code %0d, expected %0d", code, expected_code()));
    end

    // core offset moves io exponentially
    task automatic set_io(input real target);
        for (int i = 0; i < 4; i++) begin
            core_offset_v = core_offset_v + offset_per_neper * $ln(target / io);
            #1;
        end
        if (magnitude(io / target - 1.0) > 1.0e-9)
            fail($sformatf("io %0.9f uA not moved to %0.9f uA", io * 1.0e6, target * 1.0e6));
    endtask

    task automatic read_model();
        real io_zero;
        @(negedge clk);
        if (!reset_values()) fail("reset values before the model is read");
        cal_gain = i_rcal * 12.0 / (io * 124.0);
        io_zero = io;
        core_offset_v = 0.01;
        #1;
        offset_per_neper = 0.01 / $ln(io / io_zero);
        core_offset_v = 0.0;
        #1;
        if (!(io > 0.0 && cal_gain > 0.0 && offset_per_neper > 0.0 && offset_per_neper < 1.0))
            $fatal(1, "model unusable: io %g, search gain %g, core offset per neper %g", io, cal_gain, offset_per_neper);
        $display("model: io %0.4f uA, raw current %0.4f uA at code 16, search gain %0.5f, core offset %0.3f mV a neper",
            io * 1.0e6, search_current(16) * 1.0e6, cal_gain, offset_per_neper * 1.0e3);
    endtask

    // the counts of a sequence start again
    task automatic restart_counts();
        edges = 0;
        done_edge = -1;
        done_falls = 0;
        strobes.delete();
    endtask

    // release well away from the clock edges
    task automatic reset_and_release(input real target_io);
        por_n = 1'b0;
        set_io(target_io);
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if (!reset_values()) fail("reset values");
        por_n = 1'b1;
        restart_counts();
    endtask

    task automatic wait_done(input integer limit);
        integer n;
        n = 0;
        while (done !== 1'b1 && n < limit) begin
            @(negedge clk);
            n++;
        end
        @(negedge clk);
    endtask

    task automatic check_sequence();
        bit strobes_ok;
        if (done !== 1'b1) fail("done never rose");
        if (done_edge != DONE_EDGE) fail($sformatf("done at edge %0d, expected %0d", done_edge, DONE_EDGE));
        strobes_ok = strobes.size() == 5;
        foreach (strobes[i]) if (strobes[i] != FIRST_STROBE + 6 * i) strobes_ok = 1'b0;
        if (!strobes_ok)
            fail($sformatf("%0d strobes, first at %0d", strobes.size(), strobes.size() ? strobes[0] : -1));
        if (dut.cal !== 1'b0 || dut.cmp_en !== 1'b0) fail("cal or cmp_en still high after done");
    endtask

    task automatic check_code(input string label);
        if (code !== expected_code())
            fail($sformatf("%s: code %0d, expected %0d", label, code, expected_code()));
    endtask

    // iout within half a step of the target wherever the trim reaches it
    task automatic check_iout();
        if (position() >= 0.0 && position() < 32.0 && magnitude(iout - TARGET) > step() / 2.0)
            fail($sformatf("iout %0.5f uA off by more than half a step of %0.5f uA", iout * 1.0e6, step() * 1.0e6));
    endtask

    task automatic calibrate(input real at_position);
        reset_and_release(io_at(at_position));
        wait_done(80);
        check_sequence();
        check_code("search");
        check_iout();
    endtask

    // raw current over two steps around a code, falling then rising
    task automatic sweep_around(input integer centre);
        integer previous;
        for (int direction = 0; direction < 2; direction++) begin
            previous = -1;
            for (int k = 0; k < SWEEP_POINTS; k++) begin
                // points sit half an increment away from the code thresholds
                calibrate(direction ? centre + 0.95 - 0.1 * k : centre - 0.95 + 0.1 * k);
                cases++;
                if (previous >= 0 && (direction ? code > previous : code < previous))
                    fail("code not monotonic in the raw current");
                previous = code;
            end
        end
    endtask

    task automatic reach(input real at_position, input integer end_code);
        calibrate(at_position);
        cases++;
        if (code !== end_code) fail($sformatf("raw current beyond the trim not at code %0d", end_code));
    endtask

    // code found by the model's own search at an io
    task automatic search_at(input real target_io, output integer found);
        reset_and_release(target_io);
        wait_done(80);
        if (done !== 1'b1) fail("done never rose");
        found = code;
    endtask

    // threshold of the search between codes threshold - 1 and threshold, then 0.1 % of raw current either side
    task automatic model_search(input integer threshold);
        real ideal, low, high, middle, crossing;
        integer found, below, above;
        cases++;
        ideal = io_at(threshold);
        low = ideal * 0.99;
        high = ideal * 1.01;
        search_at(low, below);
        search_at(high, above);
        if (below != threshold || above != threshold - 1) begin
            fail($sformatf("threshold %0d|%0d not within 1%%: codes %0d and %0d", threshold - 1, threshold, below, above));
            return;
        end
        repeat (24) begin
            middle = $sqrt(low * high);
            search_at(middle, found);
            if (found == threshold) low = middle;
            else if (found == threshold - 1) high = middle;
            else begin
                fail($sformatf("threshold %0d|%0d: code %0d between its neighbours", threshold - 1, threshold, found));
                return;
            end
        end
        crossing = $sqrt(low * high);

        reset_and_release(crossing * 0.999);
        wait_done(80);
        check_sequence();
        check_code($sformatf("0.1%% below threshold %0d|%0d", threshold - 1, threshold));
        below = code;
        reset_and_release(crossing * 1.001);
        wait_done(80);
        check_sequence();
        check_code($sformatf("0.1%% above threshold %0d|%0d", threshold - 1, threshold));
        above = code;
        if (below - above != 1) fail($sformatf("threshold %0d|%0d: codes %0d and %0d across it", threshold - 1, threshold, below, above));
        $display("threshold %0d|%0d of the search: %0d ppm of raw current from the truncating search's",
            threshold - 1, threshold, $rtoi((crossing / ideal - 1.0) * 1.0e6 + (crossing < ideal ? -0.5 : 0.5)));
    endtask

    task automatic plain_override();
        cases++;
        ovr = 1'b1;
        ovr_code = 5'b10110;
        reset_and_release(io_at(22.4));
        wait_done(40);
        if (done_edge != 18) fail($sformatf("override done at edge %0d, expected 18", done_edge));
        if (code !== 5'b10110) fail("override code not applied");
        if (strobes.size() != 0) fail("comparator strobed under override");
        if (dut.cal !== 1'b0 || dut.cmp_en !== 1'b0) fail("cal or cmp_en high under override");
        ovr_code = 5'b00011;
        repeat (4) @(negedge clk);
        if (code !== 5'b00011 || done !== 1'b1) fail("override code change not followed");
    endtask

    // override falls before any search has completed
    task automatic override_then_search();
        integer fall_edge;
        plain_override();
        #(PERIOD / 4);
        ovr = 1'b0;
        fall_edge = edges;
        repeat (4) @(negedge clk);
        if (done !== 1'b0 || dut.cal !== 1'b1 || dut.cmp_en !== 1'b1) fail("done kept after override fell without a search");
        done_edge = -1;
        wait_done(80);
        if (done_edge - fall_edge != 50) fail($sformatf("search after override done %0d edges after the fall", done_edge - fall_edge));
        check_code("search after override");
    endtask

    // override after a completed search and back
    task automatic override_after_search();
        integer searched;
        cases++;
        calibrate(6.6);
        searched = code;
        done_falls = 0;
        ovr_code = 5'b01001;
        ovr = 1'b1;
        repeat (5) @(negedge clk);
        if (code !== 5'b01001) fail("override after search not applied");
        ovr = 1'b0;
        repeat (5) @(negedge clk);
        if (code !== searched) fail("latched code not restored");
        if (done_falls != 0 || done !== 1'b1) fail("done fell around an override after a search");
    endtask

    // override raised inside the search and lowered later
    task automatic override_during_search(input integer raise_edge, input integer hold_edges, input bit completes);
        cases++;
        ovr = 1'b0;
        ovr_code = 5'b00111;
        reset_and_release(io_at(26.4));
        while (edges < raise_edge) @(negedge clk);
        #(PERIOD / 4);
        ovr = 1'b1;
        repeat (hold_edges) @(negedge clk);
        #(PERIOD / 4);
        ovr = 1'b0;
        repeat (4) @(negedge clk);
        if (done !== completes) fail(completes ? "done fell after a completed search" : "done high after an interrupted search");
        done_edge = -1;
        wait_done(80);
        if (done !== 1'b1) fail("interrupted search not run again");
        check_code("search after an interrupting override");
    endtask

    // vtrim moved under an override after a search: lowering the override brings back the stale latched code
    task automatic stale_code_after_vtrim(input integer new_vtrim, output integer searched);
        cases++;
        vtrim = 4'd8;
        calibrate(12.4);
        searched = code;
        watch_done = 1'b0;
        done_falls = 0;
        strobes.delete();
        ovr_code = searched[4:0] ^ 5'b00101;
        ovr = 1'b1;
        repeat (5) @(negedge clk);
        if (code !== ovr_code) fail("override code not applied after a search");
        vtrim = new_vtrim[3:0];
        #1;
        if (expected_code() == searched)
            fail($sformatf("vtrim %0d leaves the search at code %0d, the case shows nothing", new_vtrim, searched));
        repeat (2) @(negedge clk);
        ovr = 1'b0;
        repeat (10) @(negedge clk);
        if (code !== searched) fail($sformatf("code %0d after the override fell, latched %0d", code, searched));
        if (done_falls != 0 || done !== 1'b1) fail("done fell when the override fell");
        if (strobes.size() != 0) fail("a search ran when the override fell");
        $display("vtrim 8 to %0d under override: latched code %0d returned, the raw current now needs code %0d",
            new_vtrim, code, expected_code());
    endtask

    // a por_n pulse after the vtrim change searches again and finds the new code
    task automatic search_after_vtrim(input integer stale);
        cases++;
        reset_and_release(io);
        watch_done = 1'b1;
        wait_done(80);
        check_sequence();
        check_code("search after vtrim moved and por_n pulsed");
        check_iout();
        if (code === stale[4:0]) fail($sformatf("por_n pulse after the vtrim change kept code %0d", stale));
        $display("por_n pulsed after vtrim moved: code %0d in place of %0d", code, stale);
        vtrim = 4'd8;
    endtask

    // low pulse on por_n, the raw current moved while it is low
    task automatic por_glitch(input real width, input integer at_edge, input real first, input real second);
        real fall;
        cases++;
        reset_and_release(io_at(first));
        while (edges < at_edge) @(negedge clk);
        #(PERIOD / 8);
        fall = $realtime;
        por_n = 1'b0;
        #0.01;
        if (!reset_values()) fail($sformatf("glitch at edge %0d: reset did not assert at once", at_edge));
        watch_reset = 1'b1;
        set_io(io_at(second));
        #(fall + width * PERIOD - $realtime);
        por_n = 1'b1;
        edges = 0;
        done_edge = -1;
        done_falls = 0;
        strobes.delete();

        // reset holds through the synchroniser
        @(posedge clk);
        #0.01;
        if (!reset_values()) fail($sformatf("glitch at edge %0d: outputs left their reset values in the synchroniser", at_edge));
        @(posedge clk);
        watch_reset = 1'b0;
        wait_done(80);
        check_sequence();
        check_code($sformatf("search after a %0.1f clock glitch at edge %0d", width, at_edge));
        check_iout();
    endtask

    // every output known at every clock after reset
    task automatic reset_test();
        cases++;
        ovr = 1'b0;
        ovr_code = 5'b00000;
        reset_and_release(io_at(15.5));
        repeat (70) begin
            @(negedge clk);
            if (unknown_logic()) fail("unknown output after reset");
        end
        check_code("reset test");

        // reset asserts without a clock
        #(PERIOD / 4);
        ovr = 1'b1;
        @(posedge clk);
        repeat (25) @(posedge clk);
        #(PERIOD / 8);
        por_n = 1'b0;
        #1;
        if (!reset_values()) fail("reset did not assert asynchronously");
        ovr = 1'b0;
    endtask

    // en moves a quarter period after a rising edge, away from the clock
    task automatic drop_en();
        @(posedge clk);
        #(PERIOD / 4);
        en = 1'b0;
        #0.01;
        if (done !== 1'b0 || dut.cmp_en !== 1'b0) fail("done or cmp_en not low at once when en fell");
    endtask

    task automatic raise_en();
        @(posedge clk);
        #(PERIOD / 4);
        en = 1'b1;
        restart_counts();
    endtask

    // en held low once the synchroniser has passed it: no strobe, and code and cal hold. A strobe set before the
    // sequencer sees en low leaves on the third falling edge, to the comparator that en has already turned off.
    task automatic hold_down(input integer clocks);
        logic [4:0] held;
        logic       held_cal;
        integer     strobes_before;
        repeat (4) @(negedge clk);
        held = code;
        held_cal = dut.cal;
        strobes_before = strobes.size();
        repeat (clocks) begin
            @(negedge clk);
            if (code !== held || dut.cal !== held_cal) fail("code or cal moved while en is low");
        end
        if (strobes.size() != strobes_before) fail("comparator strobed while en is low");
    endtask

    // after a wake-up with no kept code, the whole search as after reset. The comparator comes on once the
    // synchroniser has passed en, and not before.
    task automatic full_search_after_wake(input string label);
        integer n;
        n = 0;
        while (done !== 1'b1 && n < 80) begin
            @(negedge clk);
            n++;
            if (done !== 1'b1 && dut.cmp_en !== (edges >= 3))
                fail($sformatf("%s: cmp_en %b at edge %0d after en rose", label, dut.cmp_en, edges));
        end
        @(negedge clk);
        // after a short low pulse, a strobe set before the sequencer saw en low can leave after en rose, to the
        // comparator that is still off
        while (strobes.size() != 0 && strobes[0] < 3) void'(strobes.pop_front());
        check_sequence();
        check_code(label);
        check_iout();
    endtask

    // the kept code after 16 clocks, with the comparator off and cal low throughout
    task automatic kept_code_after_wake(input logic [4:0] kept, input string label);
        integer n;
        n = 0;
        while (done !== 1'b1 && n < 40) begin
            @(negedge clk);
            n++;
            if (dut.cmp_en !== 1'b0 || dut.cal !== 1'b0)
                fail($sformatf("%s: cmp_en or cal high in the wake-up", label));
            // the code held while en was low until the synchroniser passes en
            if (edges >= 3 && code !== kept)
                fail($sformatf("%s: code %0d in the wake-up, kept %0d", label, code, kept));
        end
        repeat (3) @(negedge clk);
        if (done !== 1'b1 || done_edge != WAKE_EDGE)
            fail($sformatf("%s: done at edge %0d after en rose, expected %0d", label, done_edge, WAKE_EDGE));
        if (code !== kept) fail($sformatf("%s: code %0d after the wake-up, kept %0d", label, code, kept));
        if (strobes.size() != 0) fail($sformatf("%s: %0d strobes in the wake-up", label, strobes.size()));
        if (dut.cal !== 1'b0 || dut.cmp_en !== 1'b0) fail($sformatf("%s: cal or cmp_en high after done", label));
    endtask

    // en low while por_n releases: no search until en rises, then the whole search
    task automatic en_low_at_release(input real at_position, input bit stop_clock);
        cases++;
        if (stop_clock) begin
            // reset and en low with no clock edge at all; restarted on the clock's own grid
            real stop;
            @(negedge clk);
            stop = $realtime;
            #1;
            clock_stopped = 1'b1;
            por_n = 1'b0;
            en = 1'b0;
            #(PERIOD / 8);
            if (!reset_values() || done !== 1'b0 || dut.cmp_en !== 1'b0)
                fail("done or cmp_en high with en low in reset and no clock");
            por_n = 1'b1;
            #(PERIOD * 2);
            if (done !== 1'b0 || dut.cmp_en !== 1'b0) fail("done or cmp_en high with en low and no clock");
            #(stop + 3.0 * PERIOD + PERIOD / 10 - $realtime);
            clock_stopped = 1'b0;
        end
        en = 1'b0;
        reset_and_release(io_at(at_position));
        hold_down(40);
        if (done !== 1'b0 || code !== 5'd16 || dut.cal !== 1'b1)
            fail("outputs left their reset values with en low after por_n released");
        if (strobes.size() != 0) fail("search ran with en low after por_n released");
        raise_en();
        full_search_after_wake("search when en rose after por_n released");
    endtask

    // en falling inside the search, the raw current moved while it is low; the search runs again from its start
    task automatic en_falls_in_search(input integer fall_edge, input integer low_clocks, input real first,
                                      input real second);
        cases++;
        reset_and_release(io_at(first));
        while (edges < fall_edge - 1) @(negedge clk);
        drop_en();
        if (low_clocks > 1) hold_down(low_clocks);
        if (done !== 1'b0) fail($sformatf("done with en low after a fall at edge %0d", fall_edge));
        set_io(io_at(second));
        raise_en();
        full_search_after_wake($sformatf("search after en fell at edge %0d", fall_edge));
    endtask

    // en toggled after done: done low while en is low, then the kept code with no search
    task automatic en_after_done(input real at_position, input integer low_clocks, input real moved);
        logic [4:0] kept;
        cases++;
        calibrate(at_position);
        kept = code;
        strobes.delete();
        drop_en();
        if (low_clocks > 1) hold_down(low_clocks);
        if (code !== kept) fail("kept code lost while en is low");
        // a raw current that needs another code shows that no search ran
        set_io(io_at(moved));
        if (strobes.size() != 0) fail("comparator strobed while en is low");
        raise_en();
        kept_code_after_wake(kept, $sformatf("en low for %0d clocks after done", low_clocks));
    endtask

    // en with ovr high: the override code after the wake-up, and the kept code or a search once ovr falls
    task automatic en_with_override(input bit search_first, input bit ovr_falls_while_down);
        logic [4:0] kept;
        integer fall_edge;
        cases++;
        ovr_code = 5'b01101;
        if (search_first) begin
            ovr = 1'b0;
            calibrate(19.4);
            kept = code;
            #(PERIOD / 4);
            ovr = 1'b1;
            repeat (5) @(negedge clk);
            if (code !== ovr_code) fail("override after a search not applied");
        end else begin
            ovr = 1'b1;
            reset_and_release(io_at(19.4));
            wait_done(40);
            if (code !== ovr_code || done !== 1'b1) fail("override after reset not applied");
        end

        strobes.delete();
        drop_en();
        hold_down(8);
        ovr_code = 5'b10010;
        if (ovr_falls_while_down) begin
            #(PERIOD / 4);
            ovr = 1'b0;
        end
        hold_down(8);
        raise_en();

        if (!ovr_falls_while_down) begin
            // the override code from the first clock after the synchroniser
            while (done !== 1'b1 && edges < 40) begin
                @(negedge clk);
                if (edges >= 3 && code !== ovr_code) fail($sformatf("code %0d in the wake-up under override", code));
            end
            @(negedge clk);
            if (done_edge != WAKE_EDGE)
                fail($sformatf("override done at edge %0d after en rose, expected %0d", done_edge, WAKE_EDGE));
            if (code !== ovr_code) fail("override code not applied after en rose");
            if (strobes.size() != 0) fail("comparator strobed under override after en rose");
            if (dut.cal !== 1'b0 || dut.cmp_en !== 1'b0) fail("cal or cmp_en high under override after en rose");
            #(PERIOD / 4);
            ovr = 1'b0;
            fall_edge = edges;
            if (search_first) begin
                repeat (5) @(negedge clk);
                if (code !== kept || done !== 1'b1)
                    fail("kept code not restored when the override fell after en rose");
                if (strobes.size() != 0) fail("a search ran when the override fell after en rose");
            end else begin
                repeat (4) @(negedge clk);
                if (done !== 1'b0) fail("done kept after the override fell with no search");
                done_edge = -1;
                wait_done(80);
                if (done_edge - fall_edge != 50)
                    fail($sformatf("search after the override fell done %0d edges after the fall", done_edge - fall_edge));
                check_code("search after the override fell after en rose");
            end
        end
        else if (search_first) kept_code_after_wake(kept, "override lowered while en is low");
        else full_search_after_wake("search when en rose after the override fell while en was low");
    endtask

    // por_n pulsed while en is low: the code cleared, and the whole search when en rises
    task automatic reset_while_down(input real width, input real moved);
        real fall;
        cases++;
        calibrate(9.6);
        drop_en();
        hold_down(4);
        set_io(io_at(moved));
        @(posedge clk);
        #(PERIOD / 8);
        fall = $realtime;
        por_n = 1'b0;
        #0.01;
        if (!reset_values()) fail("reset did not assert at once with en low");
        watch_reset = 1'b1;
        #(fall + width * PERIOD - $realtime);
        por_n = 1'b1;
        strobes.delete();
        repeat (2) @(posedge clk);
        watch_reset = 1'b0;
        hold_down(20);
        if (code !== 5'd16 || done !== 1'b0 || dut.cal !== 1'b1) fail("code not cleared by por_n with en low");
        if (strobes.size() != 0) fail("search ran with en low after por_n");
        raise_en();
        full_search_after_wake($sformatf("search when en rose after a %0.1f clock por_n pulse", width));
    endtask

    task automatic group_ran(input string group, input integer expected);
        if (cases != expected) fail($sformatf("%0d %s cases run, expected %0d", cases, group, expected));
        $display("%s: %0d cases", group, cases);
        cases = 0;
    endtask

    int     trim_ends[2] = '{0, 15};
    // in the reset synchroniser, the wait, the search, and after the last strobe ahead of its decision; then low for
    // one clock only
    int     en_fall_edges[9] = '{1, 10, 22, 35, 47, 48, 30, 47, 48};
    integer stale;

    initial begin
        // por asserted once every process waits on it, so no flop leaves x before reset
        #10;
        por_n = 1'b0;
        read_model();
        watch_done = 1'b1;
        reset_test();
        watch_done = 1'b0;
        group_ran("reset", RESET_CASES);

        sweep_around(0);
        sweep_around(1);
        sweep_around(5);
        sweep_around(8);
        sweep_around(10);
        sweep_around(16);
        sweep_around(21);
        sweep_around(24);
        sweep_around(26);
        sweep_around(31);
        group_ran("sweep", SWEEP_CASES);

        // reach of the search and beyond it
        reach(0.5, 0);
        reach(31.5, 31);
        reach(-3.0, 0);
        reach(35.0, 31);
        group_ran("reach", REACH_CASES);

        // deciding bit 4, 3, 2, 1 and 0
        model_search(16);
        model_search(8);
        model_search(24);
        model_search(4);
        model_search(28);
        model_search(2);
        model_search(30);
        model_search(1);
        model_search(15);
        model_search(17);
        model_search(31);
        group_ran("model search", THRESHOLD_CASES);

        watch_done = 1'b1;
        in_override_cases = 1'b1;
        plain_override();
        override_then_search();
        override_after_search();
        override_during_search(22, 3, 0);
        override_during_search(35, 12, 0);
        override_during_search(45, 1, 0);
        override_during_search(10, 4, 0);

        // synchronised override arrives just after the last decision
        override_during_search(47, 1, 1);
        in_override_cases = 1'b0;
        ovr = 1'b0;
        group_ran("override", OVERRIDE_CASES);

        // vtrim moved after a search, as the tester's trim does, down and up
        foreach (trim_ends[i]) begin
            in_override_cases = 1'b1;
            stale_code_after_vtrim(trim_ends[i], stale);
            in_override_cases = 1'b0;
            search_after_vtrim(stale);
        end
        group_ran("vtrim change", VTRIM_CASES);

        // before the search, in the synchroniser and the wait, during it, and with done high
        for (int i = 0; i < 7; i++)
            for (int j = 0; j < 3; j++)
                por_glitch(j == 0 ? 0.2 : j == 1 ? 1.0 : 3.5, i == 0 ? 1 : i == 1 ? 10 : i == 2 ? 24 : i == 3 ? 33 :
                    i == 4 ? 47 : i == 5 ? 49 : 60, (i + j) % 2 ? 11.5 : 20.5, (i + j) % 2 ? 20.5 : 11.5);
        group_ran("por glitch", GLITCH_CASES);

        watch_done = 1'b0;

        // power-down: en at por_n release, inside the search and after it, with the override, and por_n while down
        en_low_at_release(7.4, 1'b1);
        en_low_at_release(23.6, 1'b0);
        foreach (en_fall_edges[i])
            en_falls_in_search(en_fall_edges[i], i < 6 ? 12 : 1, i % 2 ? 4.5 : 27.5, i % 2 ? 27.5 : 4.5);
        en_after_done(13.4, 5, 20.5);
        en_after_done(28.6, 40, 3.5);
        en_after_done(2.4, 1, 11.5);
        in_override_cases = 1'b1;
        en_with_override(1'b1, 1'b0);
        en_with_override(1'b0, 1'b0);
        en_with_override(1'b1, 1'b1);
        en_with_override(1'b0, 1'b1);
        in_override_cases = 1'b0;
        ovr = 1'b0;
        reset_while_down(0.2, 21.5);
        reset_while_down(3.0, 6.5);
        en = 1'b1;
        group_ran("power-down", POWER_DOWN_CASES);

        // the figures carry the verdict of a bench that ran to its end
        completed = 1'b1;
        $finish;
    end

    // watchdog
    initial begin
        #(500.0e6);
        fail("timeout");
        $fatal(1, "logic bench timed out");
    end

    final begin
        if (!completed) begin
            failures++;
            $display("FAIL: the cases did not all run");
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("override_failures = %0d", override_failures);
    end

endmodule

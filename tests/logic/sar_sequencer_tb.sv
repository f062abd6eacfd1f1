`timescale 1ns/1ps

// raw current, dac, rcal pin and comparator reduced to their laws
module trim_model (
    input  real        iraw_ua,
    input  logic [4:0] code,
    input  logic       cal,
    input  logic       cmp_en,
    input  logic       cmp_clk,
    output logic       cmp_out
);

    real iout_ua;

    always @*
        if (cal) iout_ua = iraw_ua * (0.75 + (code - 0.5) / 62.0);
        else     iout_ua = iraw_ua * (0.75 + code / 62.0);

    // the output latch holds between strobes
    initial cmp_out = 1'b0;
    always @(posedge cmp_clk)
        if (cmp_en) cmp_out <= #40 (iout_ua * 0.1 > 1.0);

endmodule

module sar_sequencer_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       por_n = 1'b0;
    logic       ovr = 1'b0;
    logic [4:0] ovr_code = 5'd0;
    logic       cmp_out;
    logic [4:0] code;
    logic       done, cmp_en, cmp_clk, cal;
    real        iraw_ua = 10.0;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer override_failures = 0;  // failures met while the override cases run
    bit     in_override_cases = 1'b0;
    integer edges = 0;
    integer done_edge = -1;
    integer done_falls = 0;
    integer strobes[$];
    integer ovr_low_edges = 0;
    logic   done_before = 1'b0;

    sar_sequencer dut (
        .clk(clk), .por(!por_n), .ovr(ovr), .ovr_code(ovr_code), .cmp_out(cmp_out),
        .code(code), .done(done), .cmp_en(cmp_en), .cmp_clk(cmp_clk), .cal(cal)
    );

    trim_model analog (
        .iraw_ua(iraw_ua), .code(code), .cal(cal), .cmp_en(cmp_en), .cmp_clk(cmp_clk), .cmp_out(cmp_out)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer expected_code(input real iraw);
        expected_code = 0;
        for (int c = 0; c < 32; c++)
            if (iraw * (0.75 + (c - 0.5) / 62.0) * 0.1 <= 1.0) expected_code = c;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (in_override_cases) override_failures++;
        $display("FAIL at %0t ns, edge %0d: %s (iraw %0.4f uA, code %0d, done %b)", $time, edges, what, iraw_ua, code, done);
    endtask

    // clock count since reset release
    always @(posedge clk) begin
        edges = edges + 1;
        ovr_low_edges = ovr ? 0 : ovr_low_edges + 1;
    end

    // checks at every falling clock edge
    always @(negedge clk) begin
        if ((^{code, done, cmp_en, cmp_clk, cal}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns: code %b done %b cmp_en %b cmp_clk %b cal %b", $time, code, done, cmp_en, cmp_clk, cal);
        end
        if (done && !done_before) done_edge = edges;
        if (!done && done_before && por_n) done_falls++;
        if (cmp_clk) strobes.push_back(edges);
        done_before = done;

        // a done code without override must be the searched one
        if (por_n && done && ovr_low_edges >= 3 && code !== expected_code(iraw_ua))
            fail($sformatf("done with code %0d, expected %0d", code, expected_code(iraw_ua)));
    end

    // release well away from the clock edges
    task automatic reset_and_release();
        por_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if (code !== 5'd16 || done !== 1'b0 || cal !== 1'b1 || cmp_en !== 1'b1 || cmp_clk !== 1'b0)
            fail("reset values");
        por_n = 1'b1;
        edges = 0;
        done_edge = -1;
        done_falls = 0;
        strobes.delete();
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

    task automatic calibrate(input real iraw, input bit check_error);
        real iout, step;
        iraw_ua = iraw;
        reset_and_release();
        wait_done(80);
        if (done !== 1'b1) fail("done never rose");
        if (done_edge != 49) fail($sformatf("done at edge %0d, expected 49", done_edge));
        if (strobes.size() != 5 || strobes[0] != 24 || strobes[4] != 48)
            fail($sformatf("%0d strobes, first at %0d", strobes.size(), strobes.size() ? strobes[0] : -1));
        if (cal !== 1'b0 || cmp_en !== 1'b0) fail("cal or cmp_en still high after done");
        if (code !== expected_code(iraw)) fail($sformatf("code %0d, expected %0d", code, expected_code(iraw)));
        iout = iraw * (0.75 + code / 62.0);
        step = iraw / 62.0;
        if (check_error && (iout - 10.0 > step / 2 + 1e-9 || 10.0 - iout > step / 2 + 1e-9))
            fail($sformatf("iout %0.4f uA off by more than half a step", iout));
    endtask

    // raw current over two steps around a code, both directions
    task automatic sweep_around(input integer centre);
        integer previous;
        real iraw;
        for (int direction = 0; direction < 2; direction++) begin
            previous = -1;
            for (int k = 0; k <= 20; k++) begin
                real x;
                x = direction ? 1.0 - 0.1 * k : -1.0 + 0.1 * k;
                iraw = 10.0 / (0.75 + (centre - 0.5 + x) / 62.0);
                calibrate(iraw, 1);
                if (previous >= 0 && (direction ? code > previous : code < previous))
                    fail("code not monotonic in the raw current");
                previous = code;
            end
        end
    endtask

    task automatic plain_override();
        iraw_ua = 9.1;
        ovr = 1'b1;
        ovr_code = 5'b10110;
        reset_and_release();
        wait_done(40);
        if (done_edge != 18) fail($sformatf("override done at edge %0d, expected 18", done_edge));
        if (code !== 5'b10110) fail("override code not applied");
        if (strobes.size() != 0) fail("comparator strobed under override");
        if (cal !== 1'b0 || cmp_en !== 1'b0) fail("cal or cmp_en high under override");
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
        if (done !== 1'b0 || cal !== 1'b1 || cmp_en !== 1'b1) fail("done kept after override fell without a search");
        done_edge = -1;
        wait_done(80);
        if (done_edge - fall_edge != 50) fail($sformatf("search after override done %0d edges after the fall", done_edge - fall_edge));
        if (code !== expected_code(iraw_ua)) fail("search after override gave a wrong code");
    endtask

    // override after a completed search and back
    task automatic override_after_search();
        calibrate(11.7, 1);
        done_falls = 0;
        ovr_code = 5'b01001;
        ovr = 1'b1;
        repeat (5) @(negedge clk);
        if (code !== 5'b01001) fail("override after search not applied");
        ovr = 1'b0;
        repeat (5) @(negedge clk);
        if (code !== expected_code(11.7)) fail("latched code not restored");
        if (done_falls != 0 || done !== 1'b1) fail("done fell around an override after a search");
    endtask

    // override raised inside the search and lowered later
    task automatic override_during_search(input integer raise_edge, input integer hold_edges, input bit completes);
        iraw_ua = 8.6;
        ovr = 1'b0;
        ovr_code = 5'b00111;
        reset_and_release();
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
        if (done !== 1'b1 || code !== expected_code(iraw_ua)) fail("interrupted search not run again");
    endtask

    // reset test: every output known at every clock
    task automatic reset_test();
        ovr = 1'b0;
        ovr_code = 5'b00000;
        iraw_ua = 10.0;
        reset_and_release();
        repeat (70) begin
            @(negedge clk);
            if ((^{code, done, cmp_en, cmp_clk, cal}) === 1'bx) fail("unknown output after reset");
        end

        // reset asserts without a clock
        #(PERIOD / 4);
        ovr = 1'b1;
        @(posedge clk);
        repeat (25) @(posedge clk);
        #(PERIOD / 8);
        por_n = 1'b0;
        #1;
        if (code !== 5'd16 || done !== 1'b0 || cal !== 1'b1 || cmp_en !== 1'b1 || cmp_clk !== 1'b0)
            fail("reset did not assert asynchronously");
        ovr = 1'b0;
    endtask

    initial begin
        reset_test();

        sweep_around(1);
        sweep_around(5);
        sweep_around(10);
        sweep_around(16);
        sweep_around(21);
        sweep_around(26);
        sweep_around(31);

        // reach of the search and beyond it
        calibrate(8.0, 1);
        calibrate(13.4, 1);
        calibrate(7.5, 0);
        if (code !== 5'd31) fail("low raw current not at code 31");
        calibrate(14.5, 0);
        if (code !== 5'd0) fail("high raw current not at code 0");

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
        if (failures) $fatal(0, "logic bench failed");
        $finish;
    end

    final begin
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("override_failures = %0d", override_failures);
    end

endmodule

`timescale 1ns/1ps

// the ip model at one corner, driven as the start-up bench drives the transistors: 1 MHz clock, POR_N released
// between clock edges. +code=N prints the calibrated output at override code N and the model's own search.
// +draws=FILE runs one search for each line of draws (r_scale vr_scale core_offset_mv cmp_offset_mv reg_offset_mv
// x_offset_mv i2_error mirror_error). +trim=FILE takes the draws and a vtrim code on each line, searches at that code
// and prints the output at the drift temperatures with the code found. +curves=FILE prints io at those temperatures
// for each line of draws and vtrim, with no search. +sweep prints the output at every code over temperature with
// the code held by the override.
module model_run;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       por_n = 1'b0;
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
    real        reg_offset_v = 0.0;
    real        x_offset_v = 0.0;
    real        i2_error = 0.0;
    real        mirror_error = 0.0;
    real        cmp_offset_v = 0.0;

    logic [4:0] code;
    logic       done;
    real        iout, i_rcal, io;

    jointroot_system dut (
        .clk(clk), .por_n(por_n), .en(en), .ovr(ovr), .ovr_code(ovr_code), .vtrim(vtrim),
        .temp_k(temp_k), .vdd(vdd), .vrefcal(vrefcal),
        .r_scale(r_scale), .vr_scale(vr_scale), .core_offset_v(core_offset_v), .reg_offset_v(reg_offset_v),
        .x_offset_v(x_offset_v), .i2_error(i2_error), .mirror_error(mirror_error), .cmp_offset_v(cmp_offset_v),
        .code(code), .done(done), .iout(iout), .i_rcal(i_rcal), .io(io)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reset, release between clock edges, wait for done and the output to settle
    task automatic start(output real iraw);
        por_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        iraw = i_rcal;
        por_n = 1'b1;
        fork
            wait (done === 1'b1);
            repeat (100) @(posedge clk);
        join_any
        disable fork;
        if (done !== 1'b1) $fatal(1, "model_run: done never rose");
        repeat (5) @(posedge clk);
    endtask

    // every 15 C, and the drift bench's own temperatures
    int temperatures[15] = '{-40, -25, -10, 5, 20, 27, 35, 50, 65, 75, 80, 95, 100, 110, 125};
    int drift_temperatures[7] = '{-40, -10, 27, 50, 75, 100, 125};

    real    temp_c, cmp_offset_mv, iraw;
    integer given_code, trim, file, draw;
    string  draws, line, text;
    bit     found;

    // one line of draws, and a vtrim code where with_vtrim is set
    task automatic read_draw(input string text, input bit with_vtrim, input string name);
        real core_offset_mv, cmp_offset_mv, reg_offset_mv, x_offset_mv;
        integer status, code_given;
        draw++;
        if (with_vtrim)
            status = $sscanf(text, "%f %f %f %f %f %f %f %f %d", r_scale, vr_scale, core_offset_mv, cmp_offset_mv,
                             reg_offset_mv, x_offset_mv, i2_error, mirror_error, code_given);
        else
            status = $sscanf(text, "%f %f %f %f %f %f %f %f", r_scale, vr_scale, core_offset_mv, cmp_offset_mv,
                             reg_offset_mv, x_offset_mv, i2_error, mirror_error);
        if (status != (with_vtrim ? 9 : 8))
            $fatal(1, "model_run: draw %0d of %s is not %0s", draw, name, with_vtrim ? "eight numbers and a code" : "eight numbers");
        if (with_vtrim) begin
            if (code_given < 0 || code_given > 15) $fatal(1, "model_run: draw %0d of %s has vtrim %0d", draw, name, code_given);
            vtrim = code_given[3:0];
        end
        core_offset_v = core_offset_mv * 1.0e-3;
        cmp_offset_v = cmp_offset_mv * 1.0e-3;
        reg_offset_v = reg_offset_mv * 1.0e-3;
        x_offset_v = x_offset_mv * 1.0e-3;
    endtask

    // the next line of a file that holds anything but white space
    task automatic next_line(input integer file, output string text, output bit found);
        found = 1'b0;
        while (!found && $fgets(text, file) > 0) found = text.len() > 1;
    endtask

    initial begin
        if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "model_run: no +temp_c");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_run: no +vdd");
        if ($value$plusargs("vtrim=%d", trim)) vtrim = trim[3:0];
        if ($value$plusargs("cmp_offset_mv=%f", cmp_offset_mv)) cmp_offset_v = cmp_offset_mv * 1.0e-3;
        temp_k = temp_c + 273.15;

        if ($value$plusargs("code=%d", given_code)) begin
            ovr = 1'b1;
            ovr_code = given_code[4:0];
            start(iraw);
            if (code !== given_code[4:0]) $fatal(1, "model_run: override code not applied");
            $display("iout_model_ua = %.6f", iout * 1.0e6);
            $display("io_model_ua = %.6f", io * 1.0e6);
            ovr = 1'b0;
            start(iraw);
            $display("model_code = %0d", code);
            $display("iout_search_ua = %.6f", iout * 1.0e6);
            $display("iout_raw_model_ua = %.6f", iraw * 1.0e6);
        end

        else if ($value$plusargs("draws=%s", draws)) begin
            file = $fopen(draws, "r");
            if (file == 0) $fatal(1, "model_run: can't open %s", draws);
            draw = 0;
            forever begin
                next_line(file, text, found);
                if (!found) break;
                read_draw(text, 1'b0, draws);
                start(iraw);
                $display("draw = %0d %.6f %0d %.6f", draw, iraw * 1.0e6, code, iout * 1.0e6);
            end
            $fclose(file);
        end

        else if ($value$plusargs("trim=%s", draws)) begin
            file = $fopen(draws, "r");
            if (file == 0) $fatal(1, "model_run: can't open %s", draws);
            draw = 0;
            forever begin
                next_line(file, text, found);
                if (!found) break;
                read_draw(text, 1'b1, draws);
                start(iraw);
                line = $sformatf("trim = %0d %0d %0d %.6f", draw, vtrim, code, iraw * 1.0e6);
                foreach (drift_temperatures[i]) begin
                    temp_k = drift_temperatures[i] + 273.15;
                    #1;
                    line = {line, $sformatf(" %.9g", iout * 1.0e6)};
                end
                temp_k = temp_c + 273.15;
                #1;
                $display("%s", line);
            end
            $fclose(file);
        end

        else if ($value$plusargs("curves=%s", draws)) begin
            file = $fopen(draws, "r");
            if (file == 0) $fatal(1, "model_run: can't open %s", draws);
            draw = 0;
            forever begin
                next_line(file, text, found);
                if (!found) break;
                read_draw(text, 1'b1, draws);
                line = $sformatf("curve = %0d %0d", draw, vtrim);
                foreach (drift_temperatures[i]) begin
                    temp_k = drift_temperatures[i] + 273.15;
                    #1;
                    line = {line, $sformatf(" %.9g", io * 1.0e6)};
                end
                temp_k = temp_c + 273.15;
                $display("%s", line);
            end
            $fclose(file);
        end

        else if ($test$plusargs("sweep")) begin
            ovr = 1'b1;
            ovr_code = 5'd0;
            start(iraw);
            for (int c = 0; c < 32; c++) begin
                ovr_code = c[4:0];
                repeat (4) @(posedge clk);
                foreach (temperatures[i]) begin
                    temp_k = temperatures[i] + 273.15;
                    #1;
                    $display("point = %0d %0d %.6f", temperatures[i], code, iout * 1.0e6);
                end
                temp_k = temp_c + 273.15;
            end
        end

        else $fatal(1, "model_run: give +code, +draws, +trim, +curves or +sweep");
        $finish;
    end

endmodule

`timescale 1ns/1ps

module sar_sequencer (
    input  logic       clk,
    input  logic       por,
    input  logic       en,
    input  logic       ovr,
    input  logic [4:0] ovr_code,
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic       done,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       cal
);

    localparam logic [1:0] WAIT = 2'd0, SEARCH = 2'd1, HOLD = 2'd2;
    localparam logic [4:0] MID_CODE = 5'd16;

    logic [1:0] reset_sync;
    logic       rst_n;
    logic [1:0] en_sync;
    logic       en_clear, enabled;
    logic [1:0] ovr_sync;
    logic [4:0] ovr_code_meta, ovr_code_sync;
    logic       ovr_seen;
    logic [1:0] state;
    logic [3:0] wait_count;
    logic [2:0] slot;
    logic [5:0] mask;
    logic [4:0] result;
    logic       searched;
    logic [1:0] confirm;
    logic [4:0] decided;
    logic       strobe;
    logic       done_reg, cmp_en_reg;

    // reset synchroniser, asserted at once and released on the second clock
    always_ff @(posedge clk or posedge por)
        if (por) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // en synchroniser as a reset synchroniser: cleared at once by en low or por, so done and the comparator drop
    // with the clock stopped too, and set on the second clock after both are released, the same clock that
    // releases rst_n, so a part with en high leaves reset with no added clock
    assign en_clear = por | !en;
    always_ff @(posedge clk or posedge en_clear)
        if (en_clear) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], 1'b1};

    assign enabled = en_sync[1];

    // override pins
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ovr_sync      <= 2'b00;
            ovr_code_meta <= MID_CODE;
            ovr_code_sync <= MID_CODE;
            ovr_seen      <= 1'b0;
        end else begin
            ovr_sync      <= {ovr_sync[0], ovr};
            ovr_code_meta <= ovr_code;
            ovr_code_sync <= ovr_code_meta;
            ovr_seen      <= ovr_sync[1];
        end

    // bit under trial is mask[5:1], the bit strobed one slot earlier is mask[4:0]
    assign decided = code & ~(mask[4:0] & {5{cmp_out}});

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= 4'd0;
            slot       <= 3'd0;
            mask       <= 6'b100000;
            result     <= MID_CODE;
            searched   <= 1'b0;
            confirm    <= 2'd0;
            code       <= MID_CODE;
            done_reg   <= 1'b0;
            cmp_en_reg <= 1'b1;
            strobe     <= 1'b0;
            cal        <= 1'b1;
        end else if (!enabled) begin
            // power-down: code and cal hold, the search stops and waits again from the start
            state      <= WAIT;
            wait_count <= 4'd0;
            slot       <= 3'd0;
            mask       <= 6'b100000;
            confirm    <= 2'd0;
            done_reg   <= 1'b0;
            cmp_en_reg <= 1'b0;
            strobe     <= 1'b0;
            // the synchronised en lags the pin by two clocks, in which the comparator was already off, so a
            // search that ended that recently may hold a decision taken without it
            if (confirm != 2'd0) searched <= 1'b0;
        end else begin
            strobe <= 1'b0;
            if (confirm != 2'd0) confirm <= confirm - 2'd1;
            case (state)
                WAIT: begin
                    // after a completed search, a wake-up holds the kept code with the comparator off and cal low
                    if (ovr_sync[1]) begin
                        code       <= ovr_code_sync;
                        cmp_en_reg <= 1'b1;
                        cal        <= 1'b1;
                    end else if (searched) begin
                        code       <= result;
                        cmp_en_reg <= 1'b0;
                        cal        <= 1'b0;
                    end else begin
                        code       <= MID_CODE;
                        cmp_en_reg <= 1'b1;
                        cal        <= 1'b1;
                    end
                    wait_count <= wait_count + 4'd1;
                    // a falling override starts the settling time again
                    if (ovr_seen && !ovr_sync[1]) wait_count <= 4'd0;
                    else if (wait_count == 4'd15) begin
                        state <= ovr_sync[1] || searched ? HOLD : SEARCH;
                        slot  <= 3'd0;
                        mask  <= 6'b100000;
                        if (ovr_sync[1] || searched) begin
                            done_reg   <= 1'b1;
                            cmp_en_reg <= 1'b0;
                            cal        <= 1'b0;
                        end
                    end
                end

                SEARCH: begin
                    if (ovr_sync[1]) begin
                        // an override drops the partial code, searched stays clear
                        state      <= HOLD;
                        code       <= ovr_code_sync;
                        done_reg   <= 1'b1;
                        cmp_en_reg <= 1'b0;
                        cal        <= 1'b0;
                    end else if (slot == 3'd0) begin
                        code <= decided | mask[5:1];
                        slot <= 3'd1;
                        if (mask[0]) begin
                            state      <= HOLD;
                            result     <= decided;
                            searched   <= 1'b1;
                            confirm    <= 2'd2;
                            code       <= decided;
                            done_reg   <= 1'b1;
                            cmp_en_reg <= 1'b0;
                            cal        <= 1'b0;
                        end
                    end else if (slot == 3'd5) begin
                        strobe  <= 1'b1;
                        slot    <= 3'd0;
                        mask    <= mask >> 1;
                    end else begin
                        slot <= slot + 3'd1;
                    end
                end

                HOLD: begin
                    if (ovr_sync[1]) code <= ovr_code_sync;
                    else             code <= result;
                    done_reg   <= 1'b1;
                    cmp_en_reg <= 1'b0;
                    cal        <= 1'b0;
                    if (!ovr_sync[1] && !searched) begin
                        state      <= WAIT;
                        wait_count <= 4'd0;
                        code       <= MID_CODE;
                        done_reg   <= 1'b0;
                        cmp_en_reg <= 1'b1;
                        cal        <= 1'b1;
                    end
                end

                default: state <= WAIT;
            endcase
        end

    // en low turns the comparator off and drops done at once through the synchroniser's clear, also with the
    // clock stopped; both come back only after the registers have seen en high for two clocks. They are gated by
    // a register and not by the pin itself, since ngspice's d_cosim lost the reset values of code and cal when an
    // output followed the pin through gates alone
    assign done = done_reg & enabled;
    assign cmp_en = cmp_en_reg & enabled;

    // the strobe leaves on the falling edge, half a clock late, so rcal settles for 5.5 us (5.4 time constants
    // of 100 kohm and 10.2 pf) in place of 5 us. The decision is taken on the next rising edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) cmp_clk <= 1'b0;
        else        cmp_clk <= strobe;

endmodule

`timescale 1ns/1ps

// The sequencer's outputs as rtl/sar_sequencer.sv gives them in reset and holds them once an override's DONE has
// risen, for the drift points of tc: while POR is high, code 16 with CAL high and DONE low, as in reset, so that
// the supply ramp sees the same state; once it falls, the code of the override pins with DONE following EN and
// CAL low. The comparator and its strobe stay off. A point then needs no clock, whose edges cost about 80 time
// points a period; the calibrations and every other bench run the sequencer itself. Same module name and ports,
// so d_cosim loads it in the same place.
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

    assign code = por ? 5'd16 : ovr_code;
    assign done = en & !por;
    assign cmp_en = 1'b0;
    assign cmp_clk = 1'b0;
    assign cal = por;

endmodule

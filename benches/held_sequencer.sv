`timescale 1ns/1ps

// The sequencer's outputs as rtl/sar_sequencer.sv holds them once an override's DONE has risen, for the drift
// points of tc: the code follows the override pins, DONE follows EN, and the comparator, its strobe and CAL are
// low. A point then needs no clock, whose edges cost about 80 time points a period; the calibrations and every
// other bench run the sequencer itself. Same module name and ports, so d_cosim loads it in the same place.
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

    assign code = ovr_code;
    assign done = en;
    assign cmp_en = 1'b0;
    assign cmp_clk = 1'b0;
    assign cal = 1'b0;

endmodule

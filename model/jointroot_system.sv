`timescale 1ns/1ps

// the ip at its pins: sequencer rtl around the real-number analog chain, the rcal pin and the comparator.
// Compiled with +define+JOINTROOT_CORNER, the analog chain takes the parameter list of corner.svh on the
// include path, which the model bench writes from its fit.
module jointroot_system (
    input  logic       clk,
    input  logic       por_n,
    input  logic       en,
    input  logic       ovr,
    input  logic [4:0] ovr_code,
    input  logic [3:0] vtrim,
    input  real        temp_k,
    input  real        vdd,
    input  real        vrefcal,

    // draws
    input  real        r_scale,
    input  real        vr_scale,
    input  real        core_offset_v,
    input  real        reg_offset_v,
    input  real        x_offset_v,
    input  real        i2_error,
    input  real        mirror_error,
    input  real        cmp_offset_v,

    output logic [4:0] code,
    output logic       done,
    output real        iout,
    output real        i_rcal,
    output real        io
);

    logic cmp_out, cmp_en, cmp_clk, cal;
    real  i_dac, vint, i1, i2;

    sar_sequencer sequencer (
        .clk(clk), .por(!por_n), .en(en), .ovr(ovr), .ovr_code(ovr_code), .cmp_out(cmp_out),
        .code(code), .done(done), .cmp_en(cmp_en), .cmp_clk(cmp_clk), .cal(cal)
    );

    jointroot_model #(
`ifdef JOINTROOT_CORNER
`include "corner.svh"
`endif
    ) analog (
        .temp_k(temp_k), .vdd(vdd), .vtrim(vtrim), .code(code), .cal(cal),
        .r_scale(r_scale), .vr_scale(vr_scale), .core_offset_v(core_offset_v), .reg_offset_v(reg_offset_v),
        .x_offset_v(x_offset_v), .i2_error(i2_error), .mirror_error(mirror_error),
        .vint(vint), .i1(i1), .i2(i2), .io(io), .iout(i_dac)
    );

    // output steering, and nothing from the parked analog while en is low
    assign i_rcal = en && cal ? i_dac : 0.0;
    assign iout = en && !cal ? i_dac : 0.0;

    rcal_comparator pin (
        .i_rcal(i_rcal), .vrefcal(vrefcal), .offset_v(cmp_offset_v),
        .cmp_en(cmp_en), .cmp_clk(cmp_clk), .cmp_out(cmp_out)
    );

endmodule

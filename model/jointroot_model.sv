`timescale 1ns/1ps

// analog chain of jointroot-bias, one process corner: vint generator, i1_gen, i2_gen, square-root core and the
// trim dac. Currents in A, voltages in V, temperature in kelvin. The defaults are the model bench's fit at tt on the
// extracted core, rounded to six digits, and a bench passes the parameters that it fits at its own corner.
module jointroot_model #(
    // vint generator: vint = gain(vtrim) * (vgs + vr), with vr scaled by a draw of the vref resistor ratio, and
    // gain(vtrim) = GAIN8 / (1 - STEP (vtrim - 8)) as the resistance below the tap falls by one step resistor a code
    parameter real VGS0 = 0.81219,
    parameter real VR0 = 0.21653,
    parameter real GAIN8 = 2.23932,
    parameter real STEP = 0.00291527,
    parameter real A1 = 7.27494e-05,
    parameter real A2 = -7.8553e-07,
    parameter real S = 0.000986837,

    // i1_gen
    parameter real B1 = 8.71252e-07,
    parameter real M1 = 1.22924,
    parameter real M1B = 0.363976,
    parameter real VTP0 = 0.641184,
    parameter real KT = 0.00121801,
    parameter real KT2 = 1.45018e-06,

    // i2_gen, against the corner's own R
    parameter real I20 = 1.04149e-06,
    parameter real M2 = -0.378316,
    parameter real M2B = 0.280277,
    parameter real P = 1.6175,
    parameter real S2 = 0.000281635,

    // core: k with its departures from the square root and its temperature exponent, loop offset over 2 n kT/q
    parameter real K = 1.00072,
    parameter real Q = 0.0368479,
    parameter real MK = 0.00944924,
    parameter real MKB = -0.0128377,
    parameter real N = 1.96953,

    // out_dac: one unit is io/12, gains into rcal (calibration) and iout, supply sensitivity
    parameter real GAIN_CAL = 1.00001,
    parameter real GAIN_OUT = 1.00001,
    parameter real SD = -4.54388e-05,

    // mismatch errors of i2_gen and of the core's mirrors scale as 1 + TC (T - T0), from the attribution bench at tt
    parameter real I2_TC = -1.71e-3,
    parameter real MIRROR_TC = -1.61e-3
) (
    input  real        temp_k,
    input  real        vdd,
    input  logic [3:0] vtrim,
    input  logic [4:0] code,
    input  logic       cal,

    // draws: i2_gen's resistor and vref's resistor term against their corner values, offsets of the core's loop,
    // of vint_reg's input (with the divider's ratio error referred to it) and of X in i1_gen's pair, and the relative
    // errors at T0 of i2_gen and of the core's mirrors, (e1 + e2 - e4) / 2 + eo
    input  real        r_scale,
    input  real        vr_scale,
    input  real        core_offset_v,
    input  real        reg_offset_v,
    input  real        x_offset_v,
    input  real        i2_error,
    input  real        mirror_error,

    output real        vint,
    output real        i1,
    output real        i2,
    output real        io,
    output real        iout
);

    localparam real T0 = 300.15;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

    real dt, lt, gain, vtp, x, units, ut, dac_gain;

    // temperature exponents move with temperature in moderate inversion, hence m1b and m2b on ln(T/T0)
    assign dt = temp_k - T0;
    assign lt = $ln(temp_k / T0);
    assign gain = GAIN8 / (1.0 - STEP * (vtrim - 8.0));

    // vint
    assign vint = gain * (VGS0 + vr_scale * VR0 + reg_offset_v) * (1.0 + A1 * dt + A2 * dt * dt) * (1.0 + S * (vdd - 3.3));

    // i1 from the saturated pair
    assign vtp = VTP0 - KT * dt - KT2 * dt * dt;
    assign x = vint - 2.0 * vtp + x_offset_v;
    assign i1 = x > 0.0 ? B1 * $pow(temp_k / T0, -(M1 + M1B * lt)) * x ** 2 : 0.0;

    // i2 from the beta multiplier
    assign i2 = I20 * $pow(temp_k / T0, M2 + M2B * lt) * $pow(r_scale, -P) * (1.0 + S2 * (vdd - 3.3))
                * (1.0 + i2_error * (1.0 + I2_TC * dt));

    // core
    assign ut = BOLTZMANN_OVER_Q * temp_k;
    assign io = i1 > 0.0 ? K * $pow(temp_k / T0, MK + MKB * lt) * $sqrt(i1 * i2) * $pow(i1 / i2, Q) * $exp(core_offset_v / (2.0 * N * ut))
                           * (1.0 + mirror_error * (1.0 + MIRROR_TC * dt))
                         : 0.0;

    // dac: search law while cal is high, half-step cell added after it
    assign units = 92.0 + 2.0 * code + (cal ? 0.0 : 1.0);
    assign dac_gain = (cal ? GAIN_CAL : GAIN_OUT) * (1.0 + SD * (vdd - 3.3));
    assign iout = io * units / 12.0 * dac_gain;

endmodule

// external 100 kohm with 10 pF on the rcal pin, and the calibration comparator against vrefcal
module rcal_comparator #(
    parameter real R_EXT = 100.0e3,
    parameter real C_EXT = 10.2e-12,
    parameter real DELAY_NS = 40.0
) (
    input  real  i_rcal,
    input  real  vrefcal,
    input  real  offset_v,
    input  logic cmp_en,
    input  logic cmp_clk,
    output logic cmp_out
);

    // the pin settles as one pole from its value at the last change of current
    real v_start = 0.0;
    real v_final = 0.0;
    real t_start = 0.0;

    function automatic real pin_voltage(input real t_ns);
        return v_final + (v_start - v_final) * $exp(-(t_ns - t_start) * 1.0e-9 / (R_EXT * C_EXT));
    endfunction

    initial cmp_out = 1'b0;

    always @(i_rcal) begin
        v_start = pin_voltage($realtime);
        t_start = $realtime;
        v_final = i_rcal * R_EXT;
    end

    // high when the pin is above the reference, that is when iout is too high
    always @(posedge cmp_clk)
        if (cmp_en) cmp_out <= #(DELAY_NS) (pin_voltage($realtime) > vrefcal + offset_v);

endmodule

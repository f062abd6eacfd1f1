* stand-in for the drift measurement, not a circuit of the ip: done rises but no current leaves iout,
* so the drift has no answer and the bench must fail
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
bdone done vss v = 1.2 * ((v(ovr) > 0.6) * (time > 19.5u) + (time > 50u) > 0.5)
vc4 code4 vss 0
vc3 code3 vss 0
vc2 code2 vss 0
vc1 code1 vss 0
vc0 code0 vss 0
.ends

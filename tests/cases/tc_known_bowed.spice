* stand-in for the drift measurement, not a circuit of the ip: iout = 10 uA (1 - 2e-6 (T - 27)^2), highest at 27 C and
* lowest at 125 C (19208 ppm below), so the box method gives 19208 / 165 = 116.4 ppm/C
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
bdone done vss v = 1.2 * ((v(ovr) > 0.6) * (time > 19.5u) + (time > 50u) > 0.5)
vc4 code4 vss 0
vc3 code3 vss 1.2
vc2 code2 vss 0
vc1 code1 vss 0
vc0 code0 vss 0
biout vdd iout i = (time > 10u) ? 10u * (1 - 2e-6 * (temper - 27) * (temper - 27)) : 0
.ends

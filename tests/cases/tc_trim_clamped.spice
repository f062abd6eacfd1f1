* stand-in for the trim stage, not a circuit of the ip: code 28 - floor((v - 8) / 2) at done for VTRIM code v,
* 19.5 us after power-up with the override pin high or at 50 us, and iout = 0.5 uA times the code in use times
* (1 + s (T - 27)) with s = -200 - 14 (v - 8) ppm/K. At code 8 the slope and the box drift are -200 and 200 ppm/K;
* the known table gives code 0, where the search would need code 31.8, so the clamp stops at code 4 (29.8); there
* the code is 30, Iout at 27 C 15 uA and the drift 144 ppm/C
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
bdone done vss v = 1.2 * ((v(ovr) > 0.6) * (time > 19.5u) + (time > 50u) > 0.5)
btrim trim vss v = 8*(v(vtrim3) > 0.5*v(vdd)) + 4*(v(vtrim2) > 0.5*v(vdd)) + 2*(v(vtrim1) > 0.5*v(vdd)) + (v(vtrim0) > 0.5*v(vdd))
bown own vss v = 28 - floor((v(trim) - 8) / 2 + 0.01)
bc4 code4 vss v = 1.2 * (floor(v(own)/16 + 0.01) - 2*floor(v(own)/32 + 0.01))
bc3 code3 vss v = 1.2 * (floor(v(own)/8 + 0.01) - 2*floor(v(own)/16 + 0.01))
bc2 code2 vss v = 1.2 * (floor(v(own)/4 + 0.01) - 2*floor(v(own)/8 + 0.01))
bc1 code1 vss v = 1.2 * (floor(v(own)/2 + 0.01) - 2*floor(v(own)/4 + 0.01))
bc0 code0 vss v = 1.2 * (floor(v(own) + 0.01) - 2*floor(v(own)/2 + 0.01))
bcode frozen vss v = (v(ovr) > 0.6) ? (16*(v(ovr_code4) > 0.6) + 8*(v(ovr_code3) > 0.6) + 4*(v(ovr_code2) > 0.6) + 2*(v(ovr_code1) > 0.6) + (v(ovr_code0) > 0.6)) : v(own)
biout vdd iout i = (time > 10u) ? 0.5u * v(frozen) * (1 + (-200 - 14 * (v(trim) - 8)) * 1e-6 * (temper - 27)) : 0
.ends

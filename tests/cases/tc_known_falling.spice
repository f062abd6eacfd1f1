* stand-in for the drift measurement, not a circuit of the ip, whatever VTRIM: code 21 at done, 19.5 us after
* power-up with the override pin high or at 50 us, then with the override pin high
* iout = 0.5 uA times the code in use (the override code with its pin high) times (1 - 100e-6 (T - 27)),
* so a frozen code of 21 reads 10.5 uA at 27 C and the box method gives exactly 100 ppm/C over -40 to 125 C
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
bdone done vss v = 1.2 * ((v(ovr) > 0.6) * (time > 19.5u) + (time > 50u) > 0.5)
vc4 code4 vss 1.2
vc3 code3 vss 0
vc2 code2 vss 1.2
vc1 code1 vss 0
vc0 code0 vss 1.2
bcode frozen vss v = (v(ovr) > 0.6) ? (16*(v(ovr_code4) > 0.6) + 8*(v(ovr_code3) > 0.6) + 4*(v(ovr_code2) > 0.6) + 2*(v(ovr_code1) > 0.6) + (v(ovr_code0) > 0.6)) : 21
biout vdd iout i = (time > 10u) ? 0.5u * v(frozen) * (1 - 100e-6 * (temper - 27)) : 0
.ends

* stand-in for the line measurement, not a circuit of the ip: done at 40 us, then iout = 10 uA (1 + k (vdd - 3.3))
* with k = +1/30 per volt, so 9.9, 10.0 and 10.1 uA at 3.0, 3.3 and 3.6 V and a line figure of exactly 2%
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
vdone done vss pwl(0 0 40u 0 40.01u 1.2)
biout vdd iout i = (time > 40u) ? 10u * (1 + (v(vdd, vss) - 3.3) / 30) : 0
.ends

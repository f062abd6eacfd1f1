* stand-in whose done never rises: the startup bench must fail, not report a time
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
vdone done vss 0
vstrobe cmp_clk_lv vss pwl(0 0 40u 0 40.01u 1.2 41u 1.2 41.01u 0)
vc4 code4 vss 0
vc3 code3 vss 0
vc2 code2 vss 0
vc1 code1 vss 0
vc0 code0 vss 0
iout vdd iout 10u
ircal vdd rcal 9u
rload vdd vss 33k
.ends

* stand-in with known waveforms for the startup measurements, not a circuit of the ip
* done at 55 us, iout ramps to 9.5 uA by 57 us, overshoots to 10.2 uA at 59 us and falls to 10.0 uA at 61 us,
* so it last leaves the 1% band at 60 us, inside the bench's window that ends at 64 us; rcal carries 9.0 uA from
* 21 us, ramping to 9.09 uA from 30 to 40 us, until done, so at the strobe (40 us) v(rcal) is 0.9081 V and rose 0.9 mV over the microsecond before it; code 21 (10101);
* the supply sees 100 uA in 33 kohm plus the 10 uA output
.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done
vdone done vss pwl(0 0 55u 0 55.01u 1.2)
vstrobe cmp_clk_lv vss pwl(0 0 40u 0 40.01u 1.2 41u 1.2 41.01u 0)
vc4 code4 vss 1.2
vc3 code3 vss 0
vc2 code2 vss 1.2
vc1 code1 vss 0
vc0 code0 vss 1.2
iout vdd iout pwl(0 0 55u 0 57u 9.5u 59u 10.2u 61u 10.0u)
ircal vdd rcal pwl(0 0 20u 0 21u 9.0u 30u 9.0u 40u 9.09u 55u 9.09u 55.01u 0)
rload vdd vss 33k
.ends

* one point of the drift sweep: supply ramp, reset released at its end, override pins as given
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=2 ovr=0 ovcode=0

vsup nsup 0 pwl(0 0 10u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 10.25u 0 10.255u {vddd})
rpor npor por_n 200

.include benches/board.inc

* the clock costs about 80 time points a period, so these long runs take a looser tolerance. gear rather than
* trap, a 1 Tohm shunt and a 0.1 fF capacitor on every node: with the extracted core, mismatch runs at tt stalled
* their time step while the supplies ramp, sample 4 under trap alone and sample 2 under gear with the shunt alone
.option method=gear reltol=1e-3 rshunt=1e12 cshunt=1e-16

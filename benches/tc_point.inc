* one point of the drift sweep: 1 us supply ramp, reset released once vddd is up, override pins as given
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=0 ovcode=0

vsup nsup 0 pwl(0 0 1u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 2.25u 0 2.255u {vddd})
rpor npor por_n 200

.include benches/board.inc

* vddd ramps with vdd: with vddd still at half its level when vdd reached the top of a 1 us ramp, most points
* at tt stopped with a time step too small near 1.16 us
.param tvddd=1u

* the clock costs about 80 time points a period, so these long runs take a looser tolerance. gear rather than
* trap, a 1 Tohm shunt and a 0.1 fF capacitor on every node: with the extracted core, mismatch runs at tt stalled
* their time step while the supplies ramp, sample 4 under trap alone and sample 2 under gear with the shunt alone
.option method=gear reltol=1e-3 rshunt=1e12 cshunt=1e-16

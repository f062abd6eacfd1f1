* one point of the drift sweep: vddd up first, then vdd in 1 us, reset released once both are up, override pins as
* given
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=0 ovcode=0

* por_n pulsed low for 1 us at tpulse, with the override falling at its start, where a second calibration follows
.param tpulse=1
vsup nsup 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 2.25u 0 2.255u {vddd} {tpulse} {vddd} {tpulse+5n} 0 {tpulse+1u} 0 {tpulse+1.005u} {vddd})
rpor npor por_n 200

.include benches/board.inc
.param tovroff={tpulse}

* vddd in 0.5 us, before vdd rises: with both ramping together over 1 us the level shifters regenerated with
* their inputs half way up, and the calibration at tt stopped with a time step too small near 0.54 us
.param tvddd=0.5u

* the clock costs about 80 time points a period, so these long runs take a looser tolerance. gear rather than
* trap, a 1 Tohm shunt and a 0.1 fF capacitor on every node: with the extracted core, mismatch runs at tt stalled
* their time step while the supplies ramp, sample 4 under trap alone and sample 2 under gear with the shunt alone.
* abstol of 100 pA, far below reltol on the 1 uA branches: at ff, 3.6 V and -40 C samples 1, 2, 4 and 15 stalled
* near 0.17 us, as the first devices turned on, under the default 1 pA
.option method=gear reltol=1e-3 abstol=1e-10 rshunt=1e12 cshunt=1e-16

* a time point at least every 12.5 ns from 0.5 to 3 us, while vdd ramps and the first clock edges after the reset
* load the override code, from the corners of a triangle source that drives nothing else: with the drawn core the
* nominal part's point at tt and -40 C stalled at 0.76 us, as the first devices turned on, and points of mismatch
* samples at tt and -40 C near 2.58 us, just after the first clock edge. Square pulses cured both but cost 58 % more
* time points, the triangle 1 to 2 %
vstep nstep 0 pulse(0 1 0.5u 12.5n 12.5n 0 25n 100)
rstep nstep 0 1meg

* override: the DAC follows OVR_CODE through the sequencer and the level shifters, code 16 and then code 8
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=1 ovcode=16

* vddd up first, then vdd in 1 us, reset released once both are up, as the drift points do
vsup nsup 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 2.25u 0 2.255u {vddd})
rpor npor por_n 200

.include benches/board.inc
.param tvddd=0.5u

* the override's DONE near 19.5 us, OVR_CODE from 16 to 8 at 24.25 us, between clock edges, and in use two clocks
* later; the clock stops once it is
.param ovcode2=8 tovc=24.25u clocks=28

* gear, a 1 Tohm shunt and a 0.1 fF floor on every node, and a time point every 12.5 ns from 0.5 to 3 us, as in
* the drift points, whose supply sequence this deck shares
.option method=gear reltol=1e-3 abstol=1e-10 rshunt=1e12 cshunt=1e-16
vstep nstep 0 pulse(0 1 0.5u 12.5n 12.5n 0 25n 100)
rstep nstep 0 1meg

.tran 10n 32u 0 200n

.control
run
meas tran tdone when v(done)=0.6 rise=1
meas tran ifirst avg i(vsense) from=21.5u to=23.5u
meas tran isecond avg i(vsense) from=29.5u to=31.5u
let done_us = tdone * 1e6
let iout16_ua = ifirst * 1e6
let iout8_ua = isecond * 1e6
* (93 + 2 x 8) / (93 + 2 x 16) units with the half step in, 0.872
let ratio = isecond / ifirst
echo "done_us = $&done_us"
echo "iout16_ua = $&iout16_ua"
echo "iout8_ua = $&iout8_ua"
echo "ratio = $&ratio"
.endc
.end

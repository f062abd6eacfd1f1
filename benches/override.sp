* override: the DAC follows OVR_CODE through the sequencer and the level shifters, code 16 and then code 8
* the drift points' circuit, supplies, options and forced time points: vddd up first, then vdd in 1 us, reset
* released once both are up, with the override pins as given here
.include benches/tc_point.inc
.param ovr=1 ovcode=16

* the override's DONE near 19.5 us, OVR_CODE from 16 to 8 at 24.25 us, between clock edges, and in use two clocks
* later; the clock stops once it is
.param ovcode2=8 tovc=24.25u clocks=28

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

* power_down: VDD supply current with EN low from reset and the code on the override pins
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=1 ovcode=16

* analog supply through its board impedance, power-on reset released just after the ramp, between clock edges
vsup nsup 0 pwl(0 0 10u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 10.25u 0 10.255u {vddd})
rpor npor por_n 200

.include benches/board.inc

* EN stays low: nothing is to be searched, so a few clocks take the sequencer out of reset and the clock stops
.param clocks=14 en0=0

.option method=gear reltol=1e-3

.tran 10n 20u 0 200n

.control
run
meas tran idd avg i(vsup) from=16u to=20u
meas tran iout avg i(vsense) from=16u to=20u
meas tran vint avg v(xdut.vint) from=16u to=20u
let idd_ua = -idd * 1e6
let iout_na = iout * 1e9
let vint_v = vint
echo "idd_ua = $&idd_ua"
echo "iout_na = $&iout_na"
echo "vint_v = $&vint_v"
.endc
.end

* sequencer_override: supply ramp with the override raised, so the code pins must follow the override code
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=1 ovcode=21

vsup nsup 0 pwl(0 0 10u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 10.25u 0 10.255u {vddd})
rpor npor por_n 200

.include benches/board.inc

.option method=gear reltol=1e-3 rshunt=1e12
.tran 10n 32u 0 200n

.control
run
let vh = v(vddd)[length(v(vddd)) - 1] / 2
meas tran c4 find v(code4) at=32u
meas tran c3 find v(code3) at=32u
meas tran c2 find v(code2) at=32u
meas tran c1 find v(code1) at=32u
meas tran c0 find v(code0) at=32u
meas tran vdone find v(done) at=32u
let code = 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
let done = vdone gt vh
echo "code = $&code"
echo "done = $&done"
.endc
.end

* line: calibrate at the corner supply, then hold 3.0, 3.6 and 3.3 v with the code latched
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=0 ovcode=0

vsup nsup 0 pwl(0 0 10u {vdd} 75u {vdd} 80u 3.0 90u 3.0 95u 3.6 105u 3.6 108u 3.3 115u 3.3)
rsup nsup vdd 2
vpor npor 0 pwl(0 0 10.25u 0 10.255u {vddd})
rpor npor por_n 200

.include benches/board.inc

* DONE rises near 58.6 us, and the latched code needs no clock through the supply steps
.param clocks=60

* the clock costs about 80 time points a period, so this long run takes a looser tolerance
.option method=trap reltol=1e-3

.tran 10n 115u 0 200n

.control
run
meas tran ilow avg i(vsense) from=86u to=90u
meas tran ihigh avg i(vsense) from=101u to=105u
meas tran imid avg i(vsense) from=111u to=115u
let imax = max(ilow, max(ihigh, imid))
let imin = min(ilow, min(ihigh, imid))
let line_pct = 100 * (imax - imin) / imid
let iout_3v0_ua = ilow * 1e6
let iout_3v6_ua = ihigh * 1e6
let iout_3v3_ua = imid * 1e6
echo "iout_3v0_ua = $&iout_3v0_ua"
echo "iout_3v3_ua = $&iout_3v3_ua"
echo "iout_3v6_ua = $&iout_3v6_ua"
echo "line_pct = $&line_pct"
.endc
.end

* wake: start-up from EN with a whole search, a power-down of 20 us and the wake-up with the kept code
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8 ovr=0 ovcode=0

* analog supply through its board impedance, power-on reset released just after the ramp, between clock edges
vsup nsup 0 pwl(0 0 10u {vdd})
rsup nsup vdd 2
vpor npor 0 pwl(0 0 10.25u 0 10.255u {vddd})
rpor npor por_n 200

* EN low from reset, rising at 12.25 us: no search has run, so the sequencer searches after its 16 settling
* clocks and DONE rises about 48.3 us later. EN falls 5.45 us after that, as the start-up bench's window ends,
* stays low for 20 us and rises again at 86 us, between clock edges
.include benches/board.inc
.param en0=0 ten1=12.25u ten2=66u ten3=86u

* the clock costs about 80 time points a period, so this long run takes a looser tolerance, with gear and a
* 1 Tohm shunt on every node as in the start-up bench
.option method=gear reltol=1e-3 rshunt=1e12

.tran 10n 112u 0 200n

.control
run
let vh = v(vddd)[length(v(vddd)) - 1] / 2
meas tran tdone_en when v(done)=vh rise=1
meas tran ibefore avg i(vsense) from=64u to=66u
meas tran c4b find v(code4) at=65.9u
meas tran c3b find v(code3) at=65.9u
meas tran c2b find v(code2) at=65.9u
meas tran c1b find v(code1) at=65.9u
meas tran c0b find v(code0) at=65.9u
meas tran idd_pd avg i(vsup) from=81u to=86u
meas tran iout_pd avg i(vsense) from=81u to=86u
meas tran done_pd max v(done) from=67u to=86u
meas tran tdone_wake when v(done)=vh rise=1 from=86u
meas tran iafter avg i(vsense) from=110u to=112u
meas tran c4a find v(code4) at=111.9u
meas tran c3a find v(code3) at=111.9u
meas tran c2a find v(code2) at=111.9u
meas tran c1a find v(code1) at=111.9u
meas tran c0a find v(code0) at=111.9u
let code_before = 16*(c4b gt vh) + 8*(c3b gt vh) + 4*(c2b gt vh) + 2*(c1b gt vh) + (c0b gt vh)
let code_after = 16*(c4a gt vh) + 8*(c3a gt vh) + 4*(c2a gt vh) + 2*(c1a gt vh) + (c0a gt vh)
let code_moved = abs(code_after - code_before)
* the wake-up ends when DONE is high and Iout stays within 1 % of its value before the power-down
let off = (time gt 86u) * (abs(i(vsense) - ibefore) / ibefore gt 0.01) * time
let tsettled = vecmax(off)
let tready = tsettled
if tdone_wake gt tready
  let tready = tdone_wake
end
let t_wake_us = (tready - 86u) * 1e6
let t_done_en_us = (tdone_en - 12.25u) * 1e6
let iout_before_ua = ibefore * 1e6
let iout_after_ua = iafter * 1e6
let iout_change_pct = 100 * (iafter - ibefore) / ibefore
let idd_pd_ua = -idd_pd * 1e6
let iout_pd_na = iout_pd * 1e9
let done_pd_v = done_pd
echo "iout_before_ua = $&iout_before_ua"
echo "code_before = $&code_before"
echo "t_done_en_us = $&t_done_en_us"
echo "idd_pd_ua = $&idd_pd_ua"
echo "iout_pd_na = $&iout_pd_na"
echo "done_pd_v = $&done_pd_v"
echo "t_wake_us = $&t_wake_us"
echo "iout_after_ua = $&iout_after_ua"
echo "code_after = $&code_after"
echo "code_moved = $&code_moved"
echo "iout_change_pct = $&iout_change_pct"
.endc
.end

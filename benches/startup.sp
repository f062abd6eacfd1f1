* startup: 10 us supply ramp, calibration against 100 kohm, settled output
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vramp=10u vtrim=8 ovr=0 ovcode=0
.param tpor={ceil(vramp/1u - 1e-3)*1u + 0.25u}

* analog supply through its board impedance
vsup nsup 0 pwl(0 0 {vramp} {vdd})
rsup nsup vdd 2

* power-on reset released just after the end of the ramp, between clock edges
vpor npor 0 pwl(0 0 {tpor} 0 {tpor+5n} {vddd})
rpor npor por_n 200

.include benches/board.inc

* DONE rises 48.3 us after the reset whatever the corner, and the latched code needs no clock, so the clock stops
* two periods later and the window ends near 5 us after DONE
.param clocks={ceil(tpor/1u) + 50} tstop={tpor + 53.75u}

* the clock costs about 80 time points a period, so this long run takes a looser tolerance. gear rather than trap,
* and a 1 Tohm shunt on every node (at most 3.6 pA a node), because the kit's osdi mos models stalled the time step
* while vddd and vdd ramp up in some mismatch samples
.option method=gear reltol=1e-3 rshunt=1e12

.tran 10n {tstop} 0 200n

.control
run
let vtop = 0.999 * v(nsup)[length(v(nsup)) - 1]
let vh = v(vddd)[length(v(vddd)) - 1] / 2
meas tran tend when v(nsup)=vtop rise=1
meas tran tdone when v(done)=vh rise=1
meas tran tstrobe when v(xdut.cmp_clk_lv)=vh rise=1
meas tran vraw find v(rcal) at=$&tstrobe
let tsettle = tstrobe - 1u
meas tran vsettle find v(rcal) at=$&tsettle
let tlast = time[length(time) - 1]
let tfirst = tlast - 2u
let tcode = tlast - 0.1u
meas tran ifinal avg i(vsense) from=$&tfirst to=$&tlast
meas tran idd avg i(vsup) from=$&tfirst to=$&tlast
meas tran c4 find v(code4) at=$&tcode
meas tran c3 find v(code3) at=$&tcode
meas tran c2 find v(code2) at=$&tcode
meas tran c1 find v(code1) at=$&tcode
meas tran c0 find v(code0) at=$&tcode
let code = 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
let iout_ua = ifinal * 1e6
let iout_raw_ua = vraw / 100k * 1e6
let idd_ua = -idd * 1e6
let rcal_settle_pct = 100 * abs(vraw - vsettle) / vraw
let off = abs(i(vsense) - ifinal) / ifinal
let late = (off gt 0.01) * time
let tready = vecmax(late)
if tdone gt tready
  let tready = tdone
end
let t_ready_us = (tready - tend) * 1e6
let t_done_us = (tdone - tend) * 1e6
echo "iout_ua = $&iout_ua"
echo "iout_raw_ua = $&iout_raw_ua"
echo "code = $&code"
echo "t_done_us = $&t_done_us"
echo "t_ready_us = $&t_ready_us"
echo "idd_ua = $&idd_ua"
echo "rcal_settle_pct = $&rcal_settle_pct"
.endc
.end

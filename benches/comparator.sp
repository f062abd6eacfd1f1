comparator offset and supply current

vdd vdd 0 {vdd}

* a 0.1 fF floor on every node: with the drawn comparator's fingers merged, sample 24 at slow stopped with a time step
* too small at the output as the latch regenerated at the fifth strobe
.option cshunt=1e-16
.csparam supply={vdd}

* input search, each strobe moves inp against the decision by a step that
* shrinks by 0.6 (12 mV, 7.2 mV, ...), so inp closes on the input where the
* decision flips even when a step is a little off
vwin win 0 pulse(0 1 0.55u 10n 10n 0.18u 1u 14)
cacc acc 0 1p
rleak acc 0 1t
bstep 0 acc i=-1p * 12m / 0.19u * v(win) * tanh(5 * (v(out) - {vdd / 2})) * pow(0.6, floor((time - 0.05u) / 1u))
binp src 0 v=v(ref) + v(acc)
rsrc src inp 10k
cinp inp 0 10p
vref ref 0 1.0
rref ref inn 10k
cinn inn 0 10p

* enable and 1 MHz strobe with real edges, clock stopped before the enable falls
ven enraw 0 pwl(0 {vdd} 16u {vdd} 16.002u 0)
venb enbraw 0 pwl(0 0 16u 0 16.002u {vdd})
vclk clkraw 0 pulse(0 {vdd} 0.25u 2n 2n 0.498u 1u 15)
ren enraw en 1k
renb enbraw enb 1k
rclk clkraw clk 1k

xdut vdd 0 inp inn en enb clk out comparator

* level_down as the next stage
vddd vddd 0 {vddd}
xload vddd 0 out cmp_out level_down

.control
save v(inp) v(inn) v(out) v(acc) i(vdd) v(xdut.tail1) v(xdut.dn) v(xdut.dp) v(xdut.qp) v(xdut.qn)
tran 20n 24u
let diff = v(inp) - v(inn)
meas tran final_diff find diff at=15u
let pair_vsd = v(xdut.tail1) - v(xdut.dn)
meas tran pair_vsd_v find pair_vsd at=15u
let out_cm = (v(xdut.dn) + v(xdut.dp)) / 2
let out_diff = v(xdut.qp) - v(xdut.qn)
meas tran latch_offset find out_diff at=15u
meas tran preamp_out_v find out_cm at=15u
meas tran idd_on avg i(vdd) from=1u to=15u
meas tran idd_off avg i(vdd) from=20u to=24u
let offset_mv = 1e3 * final_diff
let iq_on_ua = -1e6 * idd_on
let iq_off_ua = -1e6 * idd_off
print offset_mv iq_on_ua iq_off_ua
.endc
.end

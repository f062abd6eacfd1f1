level_up delay and static current

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* driver with real edges
vsrc src 0 pulse(0 {vddd} 100n 2n 2n 200n 400n)
rsrc src in 1k

xdut vddd vdd 0 in out outb level_up

* next stage and wire
xlmp1 lo1 out vdd vdd sg13_hv_pmos w=2u l=0.4u
xlmn1 lo1 out 0 0 sg13_hv_nmos w=1u l=0.45u
xlmp2 lo2 outb vdd vdd sg13_hv_pmos w=2u l=0.4u
xlmn2 lo2 outb 0 0 sg13_hv_nmos w=1u l=0.45u
cw1 out 0 20f
cw2 outb 0 20f

.csparam supply={vdd}
.csparam logic_supply={vddd}

.control
tran 0.1n 450n
let mid_in = logic_supply / 2
let mid_out = supply / 2
meas tran d_out_rise trig v(in) val=$&mid_in rise=1 targ v(out) val=$&mid_out rise=1
meas tran d_out_fall trig v(in) val=$&mid_in fall=1 targ v(out) val=$&mid_out fall=1
meas tran d_outb_fall trig v(in) val=$&mid_in rise=1 targ v(outb) val=$&mid_out fall=1
meas tran d_outb_rise trig v(in) val=$&mid_in fall=1 targ v(outb) val=$&mid_out rise=1
meas tran out_high find v(out) at=290n
meas tran out_low find v(out) at=90n
meas tran idd_high avg i(vdd) from=250n to=290n
meas tran idd_low avg i(vdd) from=50n to=95n
let worst_out = (d_out_rise + d_out_fall + abs(d_out_rise - d_out_fall)) / 2
let worst_outb = (d_outb_rise + d_outb_fall + abs(d_outb_rise - d_outb_fall)) / 2
let delay_ns = 1e9 * (worst_out + worst_outb + abs(worst_out - worst_outb)) / 2
let idd_static_na = 1e9 * (abs(idd_high) + abs(idd_low) + abs(abs(idd_high) - abs(idd_low))) / 2
let pass = (delay_ns lt 20) and (delay_ns gt 0) and (out_high gt 0.95 * supply) and (out_low lt 0.05 * supply) and (idd_static_na lt 10)
print delay_ns idd_static_na pass
.endc
.end

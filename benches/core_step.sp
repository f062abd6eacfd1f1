core_step: square-root core alone, io after a 10 % step of i2 at 20 us

.param vint_set=2.3 tstep=20u

* supplies
vdd vdd 0 {vdd}
vsupply vint_src 0 {vint_set}
rint vint_src vint 4

* input currents with 1 gohm source impedance, i2 and its bias copies step by 10 % in 10 ns
ii1 vdd i1s dc 1u
ri1 vdd i1s 1g
ii2 vdd i2s pwl(0 1u {tstep} 1u {tstep+10n} 1.1u)
ri2 vdd i2s 1g
ib1 vdd b1 dc 0.5u
ib2 vdd b2 pwl(0 0.5u {tstep} 0.5u {tstep+10n} 0.55u)
ib3 vdd b3 pwl(0 0.5u {tstep} 0.5u {tstep+10n} 0.525u)

* current meters at the core's ports
vm1 i1s i1 0
vm2 i2s i2 0
vmo vdd vdd_out 0

xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core

* out_dac input as the next stage, 12 unit devices
xload io io vdd_out vdd_out sg13_hv_pmos w=24u l=8u ng=12

* wire loads
xw1 i1 0 cparasitic c=30f
xw2 i2 0 cparasitic c=50f
xw3 io 0 cparasitic c=50f
xw4 vint 0 cparasitic c=100f
xw5 b1 0 cparasitic c=30f
xw6 b2 0 cparasitic c=50f
xw7 b3 0 cparasitic c=50f

.control
save vmo#branch
tran 10n 40u 0 20n
let io = vmo#branch
meas tran ibefore avg vmo#branch from=15u to=20u
meas tran iafter avg vmo#branch from=35u to=40u
meas tran ipeak max vmo#branch from=20u to=40u
let overshoot_pct = 100 * (ipeak - iafter) / (iafter - ibefore)
let off = abs(io - iafter) / iafter
let late = (off gt 0.01) * time
let settle_us = (vecmax(late) - 20u) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let io_before_ua = ibefore * 1e6
let io_after_ua = iafter * 1e6
let step_pct = 100 * (iafter / ibefore - 1)
echo "io_before_ua = $&io_before_ua"
echo "io_after_ua = $&io_after_ua"
echo "step_pct = $&step_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
.endc
.end

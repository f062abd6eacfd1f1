core: square-root core alone, io against the geometric mean of 1 uA inputs

.param vint_set=2.3

* supplies
vdd vdd 0 {vdd}
vsupply vint_src 0 {vint_set}
rint vint_src vint 4

* input currents with 1 gohm source impedance
ii1 vdd i1s dc 1u
ri1 vdd i1s 1g
ii2 vdd i2s dc 1u
ri2 vdd i2s 1g

* cascode bias feeds, half of each mirror's current
ib1 vdd b1 dc 0.5u
ib2 vdd b2 dc 0.5u
ib3 vdd b3 dc 0.5u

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

.control
save vm1#branch vm2#branch vmo#branch
tran 0.1u 20u
let n = length(time) - 1
let i1_ua = vm1#branch[n]*1e6
let i2_ua = vm2#branch[n]*1e6
let io_ua = vmo#branch[n]*1e6
let core_gain = io_ua/sqrt(i1_ua*i2_ua)
print i1_ua i2_ua io_ua core_gain
.endc
.end

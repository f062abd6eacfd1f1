i2_gen start-up: supply ramp 0 to vdd in 10 us, i2 into its next stage, b2 and b3 into replica diodes

* supply through its board impedance
vsup nsup 0 pwl(0 0 10u {vdd})
rsup nsup vdd 2

xi2 vdd 0 i2 b2 b3 vdd 0 i2_gen

* next stages through current meters
vm2 i2 d2 0
vmb2 b2 db2 0
vmb3 b3 db3 0
xl2 d2 d2 0 0 sg13_hv_nmos w=8u l=20u ng=2
xlb2 db2 db2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1
xlb3 db3 db3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1

* 1 tohm on every node against time-step stalls while the supply ramps
.option rshunt=1e12

.control
save vm2#branch vmb2#branch vmb3#branch
tran 10n 30u 0 50n
meas tran i2_avg avg vm2#branch from=25u to=30u
meas tran b2_avg avg vmb2#branch from=25u to=30u
meas tran b3_avg avg vmb3#branch from=25u to=30u
let i2_ua = i2_avg * 1e6
let b2_ua = b2_avg * 1e6
let b3_ua = b3_avg * 1e6
let off = abs(vm2#branch - i2_avg) / i2_avg
let late = (off gt 0.05) * time
let i2_start_us = (vecmax(late) - 10u) * 1e6
echo "i2_ua = $&i2_ua"
echo "b2_ua = $&b2_ua"
echo "b3_ua = $&b3_ua"
echo "i2_start_us = $&i2_start_us"
.endc
.end

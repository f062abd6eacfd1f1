attribution: mismatch of the vint generator, the core's loop and its three mirrors at vtrim 8

.param vdd=3.3

vsup vdd 0 {vdd}

* trim code 8
vt3 vtrim3 0 {vdd}
vt2 vtrim2 0 0
vt1 vtrim1 0 0
vt0 vtrim0 0 0

* vint generator
xvref vdd 0 vx vbn vref
xreg vdd 0 vx vfb vbn vint vint_reg
xdiv vint 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* chain with current meters, io into the dac's input diode
xi1 vint 0 i1g i1_gen
xi2 vdd 0 i2g i2_gen
vm1 i1g i1 0
vm2 i2g i2 0
xcore vint 0 i1 i2 io sqrt_core
vmo iol io 0
xload iol iol vdd vdd sg13_hv_pmos w=12u l=10u ng=12

* loop replicas of m1 to m4 at the chain's currents, each in its own well; the second set has no mismatch and
* gives the loop's nominal sum at the same currents
xl1 l1 l1 vint vint sg13_hv_pmos w=100u l=4u ng=5
xl2 l2 l2 vint vint sg13_hv_pmos w=200u l=2u ng=10
xl3 l3 l3 vint vint sg13_hv_pmos w=200u l=2u ng=10
xl4 l4 l4 vint vint sg13_hv_pmos w=100u l=4u ng=5
fl1 l1 0 vm1 1
fl2 l2 0 vm2 1
fl3 l3 0 vmo 1
fl4 l4 0 vmo 1
xn1 n1 n1 vint vint sg13_hv_pmos w=100u l=4u ng=5 mm_ok=0
xn2 n2 n2 vint vint sg13_hv_pmos w=200u l=2u ng=10 mm_ok=0
xn3 n3 n3 vint vint sg13_hv_pmos w=200u l=2u ng=10 mm_ok=0
xn4 n4 n4 vint vint sg13_hv_pmos w=100u l=4u ng=5 mm_ok=0
fn1 n1 0 vm1 1
fn2 n2 0 vm2 1
fn3 n3 0 vmo 1
fn4 n4 0 vmo 1

* mirror replicas fed with the chain's currents, outputs held at the core's nodes
ea pa 0 xcore.a 0 1
ee pe 0 xcore.e 0 1
ed pd 0 xcore.d 0 1
eo po 0 io 0 1

* i1 mirror
fq1 0 q1 vm1 1
xq1r q1 q1g 0 rhigh w=0.5u l=30u b=4
xq1ci q1g q1 q1si 0 sg13_hv_nmos w=4u l=2u ng=2
xq1si q1si q1g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq1so q1so q1g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq1co q1d q1 q1so 0 sg13_hv_nmos w=4u l=2u ng=2
vq1 pa q1d 0

* i2 mirror
fq2 0 q2 vm2 1
xq2r q2 q2g 0 rhigh w=0.5u l=30u b=4
xq2ci q2g q2 q2si 0 sg13_hv_nmos w=4u l=2u ng=2
xq2si q2si q2g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq2so q2so q2g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq2co q2d q2 q2so 0 sg13_hv_nmos w=4u l=2u ng=2
vq2 pe q2d 0

* io mirror, one output to m4 and one to the pin
fq3 0 q3 vmo 1
xq3r q3 q3g 0 rhigh w=0.5u l=30u b=4
xq3ci q3g q3 q3si 0 sg13_hv_nmos w=4u l=2u ng=2
xq3si q3si q3g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq34 q34 q3g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq3c4 q3d4 q3 q34 0 sg13_hv_nmos w=4u l=2u ng=2
vq34 pd q3d4 0
xq3so q3so q3g 0 0 sg13_hv_nmos w=4u l=10u ng=2
xq3co q3do q3 q3so 0 sg13_hv_nmos w=4u l=2u ng=2
vq3o po q3do 0

.control
op
let i1_ua = vm1#branch*1e6
let i2_ua = vm2#branch*1e6
let io_ua = vmo#branch*1e6
let vint_v = v(vint)
let vx_v = v(vx)
let reg_offset_mv = (v(vfb) - v(vx))*1e3
let divider_ratio = v(vint)/v(vfb)
let core_error_pct = (io_ua/sqrt(i1_ua*i2_ua) - 1)*100
let loop = v(l3) + v(l4) - v(l1) - v(l2)
let loop_nominal = v(n3) + v(n4) - v(n1) - v(n2)
let loop_offset_mv = (loop - loop_nominal)*1e3
let mirror_i1_pct = (vq1#branch/vm1#branch - 1)*100
let mirror_i2_pct = (vq2#branch/vm2#branch - 1)*100
let mirror_m4_pct = (vq34#branch/vmo#branch - 1)*100
let mirror_io_pct = (vq3o#branch/vmo#branch - 1)*100
print i1_ua i2_ua io_ua vint_v vx_v reg_offset_mv divider_ratio core_error_pct loop_offset_mv
print mirror_i1_pct mirror_i2_pct mirror_m4_pct mirror_io_pct
.endc
.end

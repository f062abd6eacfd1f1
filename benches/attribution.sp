attribution: mismatch of the vint generator, the core's loop and its three mirrors at vtrim 8

.param vdd=3.3

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* trim code 8
vt3 vtrim3 0 {vdd}
vt2 vtrim2 0 0
vt1 vtrim1 0 0
vt0 vtrim0 0 0

* vint generator
xvref vdd 0 vx vbn vdd 0 vref
xreg vdd 0 vx vfb vbn vint vdd vint_reg
xdiv vint 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* chain with current meters, io into the dac's input diode
xi1 vint 0 i1g b1 b3 i1_gen
xi2 vdd 0 i2g b2 b3 vdd 0 i2_gen
vm1 i1g i1 0
vm2 i2g i2 0
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core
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
fqb1 0 qb1 vm1 0.5
xqb1 qb1 qb1 0 0 sg13_hv_nmos w=1u l=23.5u ng=1
xq1ci q1 qb1 q1si 0 sg13_hv_nmos w=4u l=2u ng=2
xq1si q1si q1 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq1so q1so q1 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq1co q1d qb1 q1so 0 sg13_hv_nmos w=4u l=2u ng=2
vq1 pa q1d 0

* i2 mirror
fq2 0 q2 vm2 1
fqb2 0 qb2 vm2 0.5
xqb2 qb2 qb2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1
xq2ci q2 qb2 q2si 0 sg13_hv_nmos w=4u l=2u ng=2
xq2si q2si q2 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq2so q2so q2 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq2co q2d qb2 q2so 0 sg13_hv_nmos w=4u l=2u ng=2
vq2 pe q2d 0

* io mirror, one output to m4 and one to the pin
fq3 0 q3 vmo 1
fqb31 0 qb3 vm1 0.25
fqb32 0 qb3 vm2 0.25
xqb3 qb3 qb3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1
xq3ci q3 qb3 q3si 0 sg13_hv_nmos w=4u l=2u ng=2
xq3si q3si q3 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq34 q34 q3 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq3c4 q3d4 qb3 q34 0 sg13_hv_nmos w=4u l=2u ng=2
vq34 pd q3d4 0
xq3so q3so q3 0 0 sg13_hv_nmos w=8u l=20u ng=2
xq3co q3do qb3 q3so 0 sg13_hv_nmos w=4u l=2u ng=2
vq3o po q3do 0

* i2_gen copies with mismatch in one device group each: the ratio pair, the nmos mirror, the output copy and
* the resistor. The drawn i2_gen's devices are renumbered, so the groups are split on these schematic copies
.subckt i2_gen_group vdd vss i2 b2 b3 en enb pair=0 mirror=0 copy=0 resistor=0
xmpa pa gp vdd vdd sg13_hv_pmos w=14.5u l=10u ng=2 mm_ok={pair}
xmpb pb gp sb sb sg13_hv_pmos w=58u l=10u ng=8 mm_ok={pair}
xr1 vdd r1 vss rsil w=0.5u l=105u b=22 mm_ok={resistor}
xr2 r1 r2 vss rsil w=0.5u l=105u b=22 mm_ok={resistor}
xr3 r2 r3 vss rsil w=0.5u l=105u b=22 mm_ok={resistor}
xr4 r3 sb vss rsil w=0.5u l=105u b=22 mm_ok={resistor}
xmca gp vbp pa pa sg13_hv_pmos w=14.5u l=2u ng=2 mm_ok=0
xmcb gn vbp pb pb sg13_hv_pmos w=58u l=2u ng=8 mm_ok=0
xmnca gp vbn na vss sg13_hv_nmos w=4u l=2u ng=2 mm_ok=0
xmncb gn vbn nb vss sg13_hv_nmos w=4u l=2u ng=2 mm_ok=0
xmna na gn vss vss sg13_hv_nmos w=8u l=20u ng=2 mm_ok={mirror}
xmnb nb gn vss vss sg13_hv_nmos w=8u l=20u ng=2 mm_ok={mirror}
xmrp vbp vbp vdd vdd sg13_hv_pmos w=1u l=4.5u ng=1 mm_ok=0
xmrpf vbp gn vss vss sg13_hv_nmos w=4u l=20u ng=1 mm_ok=0
xmrn vbn vbn vss vss sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xmrnf vbn gp vdd vdd sg13_hv_pmos w=7.25u l=10u ng=1 mm_ok=0
xms1e n1 enb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 mm_ok=0
xms1 st vbn n1 vdd sg13_hv_pmos w=0.5u l=100u mm_ok=0
xms2 st gn vss vss sg13_hv_nmos w=2u l=1u mm_ok=0
xms3 gp st vss vss sg13_hv_nmos w=1u l=1u mm_ok=0
xms4 vbp st vss vss sg13_hv_nmos w=1u l=1u mm_ok=0
xcst st vss cap_cmim w=6u l=6u
xcgp gp vdd cap_cmim w=10u l=10u
xmpo po gp vdd vdd sg13_hv_pmos w=29u l=20u ng=4 mm_ok={copy}
xmco i2 vbp po po sg13_hv_pmos w=14.5u l=2u ng=2 mm_ok=0
xmpb2 b2 gp vdd vdd sg13_hv_pmos w=7.25u l=10u ng=1 mm_ok=0
xmpb3 b3 gp vdd vdd sg13_hv_pmos w=3.625u l=10u ng=1 mm_ok=0
xmpkgp gp en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 mm_ok=0
xmpkvp vbp en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 mm_ok=0
xmpkgn gn enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 mm_ok=0
xmpkvn vbn enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 mm_ok=0
xmcp stc en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 mm_ok=0
xmcn stc en vss vss sg13_hv_nmos w=0.5u l=4u ng=1 mm_ok=0
xmstc st stc vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 mm_ok=0
.ends

* each copy into a diode as the core's input, behind a meter
xgpair vdd 0 gpair gpairb2 gpairb3 vdd 0 i2_gen_group pair=1
xgmirror vdd 0 gmirror gmirrorb2 gmirrorb3 vdd 0 i2_gen_group mirror=1
xgcopy vdd 0 gcopy gcopyb2 gcopyb3 vdd 0 i2_gen_group copy=1
xgres vdd 0 gres gresb2 gresb3 vdd 0 i2_gen_group resistor=1
xgpairb2 gpairb2 gpairb2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgpairb3 gpairb3 gpairb3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgmirrorb2 gmirrorb2 gmirrorb2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgmirrorb3 gmirrorb3 gmirrorb3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgcopyb2 gcopyb2 gcopyb2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgcopyb3 gcopyb3 gcopyb3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgresb2 gresb2 gresb2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
xgresb3 gresb3 gresb3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1 mm_ok=0
vgpair gpair gpairl 0
vgmirror gmirror gmirrorl 0
vgcopy gcopy gcopyl 0
vgres gres gresl 0
xlpair gpairl gpairl 0 0 sg13_hv_nmos w=8u l=20u ng=2 mm_ok=0
xlmirror gmirrorl gmirrorl 0 0 sg13_hv_nmos w=8u l=20u ng=2 mm_ok=0
xlcopy gcopyl gcopyl 0 0 sg13_hv_nmos w=8u l=20u ng=2 mm_ok=0
xlres gresl gresl 0 0 sg13_hv_nmos w=8u l=20u ng=2 mm_ok=0

* the started state at the end of a supply ramp: an operating point from scratch failed to converge with the drawn
* i2_gen at -40 C in three samples of thirty. A 0.1 fF node floor and a 50 ns longest step as in branch
.option cshunt=1e-16

.control
save vm1#branch vm2#branch vmo#branch vint vx vfb l1 l2 l3 l4 n1 n2 n3 n4 vq1#branch vq2#branch vq34#branch vq3o#branch
save vgpair#branch vgmirror#branch vgcopy#branch vgres#branch
tran 0.1u 40u 0 50n
let n = length(time) - 1
let i1_ua = vm1#branch[n]*1e6
let i2_ua = vm2#branch[n]*1e6
let io_ua = vmo#branch[n]*1e6
let vint_v = v(vint)[n]
let vx_v = v(vx)[n]
let reg_offset_mv = (v(vfb)[n] - v(vx)[n])*1e3
let divider_ratio = v(vint)[n]/v(vfb)[n]
let core_error_pct = (io_ua/sqrt(i1_ua*i2_ua) - 1)*100
let loop = v(l3)[n] + v(l4)[n] - v(l1)[n] - v(l2)[n]
let loop_nominal = v(n3)[n] + v(n4)[n] - v(n1)[n] - v(n2)[n]
let loop_offset_mv = (loop - loop_nominal)*1e3
let mirror_i1_pct = (vq1#branch[n]/vm1#branch[n] - 1)*100
let mirror_i2_pct = (vq2#branch[n]/vm2#branch[n] - 1)*100
let mirror_m4_pct = (vq34#branch[n]/vmo#branch[n] - 1)*100
let mirror_io_pct = (vq3o#branch[n]/vmo#branch[n] - 1)*100
print i1_ua i2_ua io_ua vint_v vx_v reg_offset_mv divider_ratio core_error_pct loop_offset_mv
print mirror_i1_pct mirror_i2_pct mirror_m4_pct mirror_io_pct
let i2_pair_ua = vgpair#branch[n]*1e6
let i2_mirror_ua = vgmirror#branch[n]*1e6
let i2_copy_ua = vgcopy#branch[n]*1e6
let i2_resistor_ua = vgres#branch[n]*1e6
print i2_pair_ua i2_mirror_ua i2_copy_ua i2_resistor_ua
.endc
.end

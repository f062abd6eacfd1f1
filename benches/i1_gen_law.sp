i1_gen_law: i1_gen alone, its output against the square law in vint

.param vint_set=2.3

* vint from an ideal source through a few ohms
vsup vint_src 0 {vint_set}
rint vint_src vint 4

xi1 vint 0 i1 b1 b3 i1_gen

* next stages, each behind a current meter
vm1 i1 n1 0
xl1 n1 n1 0 0 sg13_hv_nmos w=8u l=20u ng=2
vmb1 b1 nb1 0
xlb1 nb1 nb1 0 0 sg13_hv_nmos w=1u l=23.5u ng=1
vmb3 b3 nb3 0
xlb3 nb3 nb3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1

.control
alter vsup dc = 2.1
op
let i_lo = vm1#branch
alter vsup dc = 2.5
op
let i_hi = vm1#branch
alter vsup dc = 2.3
op
let i_mid = vm1#branch
let i_lo = op1.i_lo
let i_hi = op2.i_hi
let a = (sqrt(i_hi) - sqrt(i_lo))/0.4
let v0 = 2.1 - sqrt(i_lo)/a
let law_err_pct = 100*(i_mid/(a*(2.3 - v0))^2 - 1)
let i1_ua = i_mid*1e6
let b1_ratio = vmb1#branch/i_mid
let b3_ratio = vmb3#branch/i_mid
print law_err_pct i1_ua b1_ratio b3_ratio
.endc
.end

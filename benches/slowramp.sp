* slowramp: 1 ms supply ramp with power-on reset held low and the clock static, so the code stays 16
.include circuits/jointroot_bias.spice
.param vdd=3.3 vddd=1.2 vtrim=8

vsup nsup 0 pwl(0 0 1m {vdd})
rsup nsup vdd 2
vpor npor 0 0
rpor npor por_n 200

vdig ndig 0 pwl(0 0 100u {vddd})
rdig ndig vddd 2
vclk nclk 0 0
rclk nclk clk 200
vovr novr 0 0
rovr novr ovr 200
vtr3 ntr3 0 {vdd*(floor(vtrim/8)-2*floor(vtrim/16))}
vtr2 ntr2 0 {vdd*(floor(vtrim/4)-2*floor(vtrim/8))}
vtr1 ntr1 0 {vdd*(floor(vtrim/2)-2*floor(vtrim/4))}
vtr0 ntr0 0 {vdd*(vtrim-2*floor(vtrim/2))}
rtr3 ntr3 vtrim3 1k
rtr2 ntr2 vtrim2 1k
rtr1 ntr1 vtrim1 1k
rtr0 ntr0 vtrim0 1k
vref nref 0 1.0
rref nref vrefcal 1k
rext rcal 0 100k
cext rcal 0 10p
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

xdut vdd 0 vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n vddd ovr novr novr novr novr novr code4 code3 code2 code1 code0 done jointroot_bias

* a 1 Tohm shunt on every node (at most 3.6 pA a node), because the kit's osdi mos models stalled the time step
* while the vref start-up pulls its mirror gate down, and a 0.1 fF floor on every node, without which the drawn
* core's netlist stalled at slow near 459 us (VDD about 1.4 V)
.option rshunt=1e12 cshunt=1e-16

.tran 1u 1.1m 0 1u

.control
run
meas tran vrcal avg v(rcal) from=1.05m to=1.1m
meas tran vx_v avg v(xdut.vx) from=1.05m to=1.1m
meas tran vint_v avg v(xdut.vint) from=1.05m to=1.1m
let iout_ua = vrcal / 100k * 1e6
echo "iout_ua = $&iout_ua"
.endc
.end

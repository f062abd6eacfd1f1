* board around the ip: logic supply, clock, pins and external loads

.param tvddd=2u

vdig ndig 0 pwl(0 0 {tvddd} {vddd})
rdig ndig vddd 2

* 1 mhz clock with 5 ns edges, stopped after clocks periods where a bench has nothing left to clock
.param clocks=1e6
vclk nclk 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u {clocks})
rclk nclk clk 200

* override and trim pins, the override falling at tovroff where a bench releases it
.param tovroff=1
vovr novr 0 pwl(0 {vddd*ovr} {tovroff} {vddd*ovr} {tovroff+5n} 0)
rovr novr ovr 200
* enable pin, stepping high once vddd is up unless a bench, after this file, holds it low from reset (en0=0) or
* moves it: rising at ten1, falling at ten2 and rising again at ten3. A step once vddd is up and not a ramp with it:
* a drift point at slow and -40 C with the ramp stopped on d_cosim's "time reversal" error at 0.25 us, half way up
* the 0.5 us ramp, where the pin crossed its buffer's threshold
.param en0=1 ten1=1 ten2=2 ten3=3
ven nen 0 pwl(0 0 {tvddd} 0 {tvddd+5n} {vddd*en0} {ten1} {vddd*en0} {ten1+5n} {vddd} {ten2} {vddd} {ten2+5n} 0
+ {ten3} 0 {ten3+5n} {vddd})
ren nen en 200
* override code pins at ovcode, moving to ovcode2 at tovc where a bench sets one
.param ovcode2=-1 tovc=1
vovc4 novc4 0 pwl(0 {vddd*(floor(ovcode/16)-2*floor(ovcode/32))} {tovc} {vddd*(floor(ovcode/16)-2*floor(ovcode/32))} {tovc+5n}
+ {vddd*(ovcode2 < 0 ? floor(ovcode/16)-2*floor(ovcode/32) : floor(ovcode2/16)-2*floor(ovcode2/32))})
vovc3 novc3 0 pwl(0 {vddd*(floor(ovcode/8)-2*floor(ovcode/16))} {tovc} {vddd*(floor(ovcode/8)-2*floor(ovcode/16))} {tovc+5n}
+ {vddd*(ovcode2 < 0 ? floor(ovcode/8)-2*floor(ovcode/16) : floor(ovcode2/8)-2*floor(ovcode2/16))})
vovc2 novc2 0 pwl(0 {vddd*(floor(ovcode/4)-2*floor(ovcode/8))} {tovc} {vddd*(floor(ovcode/4)-2*floor(ovcode/8))} {tovc+5n}
+ {vddd*(ovcode2 < 0 ? floor(ovcode/4)-2*floor(ovcode/8) : floor(ovcode2/4)-2*floor(ovcode2/8))})
vovc1 novc1 0 pwl(0 {vddd*(floor(ovcode/2)-2*floor(ovcode/4))} {tovc} {vddd*(floor(ovcode/2)-2*floor(ovcode/4))} {tovc+5n}
+ {vddd*(ovcode2 < 0 ? floor(ovcode/2)-2*floor(ovcode/4) : floor(ovcode2/2)-2*floor(ovcode2/4))})
vovc0 novc0 0 pwl(0 {vddd*(floor(ovcode/1)-2*floor(ovcode/2))} {tovc} {vddd*(floor(ovcode/1)-2*floor(ovcode/2))} {tovc+5n}
+ {vddd*(ovcode2 < 0 ? floor(ovcode/1)-2*floor(ovcode/2) : floor(ovcode2/1)-2*floor(ovcode2/2))})
rovc4 novc4 ovc4 200
rovc3 novc3 ovc3 200
rovc2 novc2 ovc2 200
rovc1 novc1 ovc1 200
rovc0 novc0 ovc0 200
vtr3 ntr3 0 {vdd*(floor(vtrim/8)-2*floor(vtrim/16))}
vtr2 ntr2 0 {vdd*(floor(vtrim/4)-2*floor(vtrim/8))}
vtr1 ntr1 0 {vdd*(floor(vtrim/2)-2*floor(vtrim/4))}
vtr0 ntr0 0 {vdd*(vtrim-2*floor(vtrim/2))}
rtr3 ntr3 vtrim3 1k
rtr2 ntr2 vtrim2 1k
rtr1 ntr1 vtrim1 1k
rtr0 ntr0 vtrim0 1k

* calibration reference and the external 100 kohm with 10 pf
vref nref 0 1.0
rref nref vrefcal 1k
rext rcal 0 100k
cext rcal 0 10p

* bias distribution input diode on iout
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

xdut vdd 0 vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovc4 ovc3 ovc2 ovc1 ovc0 code4 code3 code2 code1 code0 done jointroot_bias

* trim dac step and span, out_dac leaf on the core's nominal io
.param vdd=3.3
vsup vdd 0 {vdd}
iio io 0 0.968u
xdac vdd 0 io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout vdd out_dac
xwire io 0 cparasitic c=50f

* code and cal levels through 1 kohm drivers
vcal ncal 0 0
vcalb ncalb 0 {vdd}
rcal1 ncal cal 1k
rcal2 ncalb calb 1k
vc4 n4 0 0
vc3 n3 0 0
vc2 n2 0 0
vc1 n1 0 0
vc0 n0 0 0
vc4b n4b 0 {vdd}
vc3b n3b 0 {vdd}
vc2b n2b 0 {vdd}
vc1b n1b 0 {vdd}
vc0b n0b 0 {vdd}
r4 n4 c4 1k
r3 n3 c3 1k
r2 n2 c2 1k
r1 n1 c1 1k
r0 n0 c0 1k
r4b n4b c4b 1k
r3b n3b c3b 1k
r2b n2b c2b 1k
r1b n1b c1b 1k
r0b n0b c0b 1k

* loads: 100 kohm and 10 pf on rcal, the distribution's diode on iout
rext rcal 0 100k
cext rcal 0 10p
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

.control
op
let vsup = v(vdd)
set vs = $&vsup
set ilist = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($k/16)
  let b3 = floor($k/8) - 2*floor($k/16)
  let b2 = floor($k/4) - 2*floor($k/8)
  let b1 = floor($k/2) - 2*floor($k/4)
  let b0 = $k - 2*floor($k/2)
  let level = b4 * $vs
  alter vc4 dc = $&level
  let level = b3 * $vs
  alter vc3 dc = $&level
  let level = b2 * $vs
  alter vc2 dc = $&level
  let level = b1 * $vs
  alter vc1 dc = $&level
  let level = b0 * $vs
  alter vc0 dc = $&level
  let level = (1 - b4) * $vs
  alter vc4b dc = $&level
  let level = (1 - b3) * $vs
  alter vc3b dc = $&level
  let level = (1 - b2) * $vs
  alter vc2b dc = $&level
  let level = (1 - b1) * $vs
  alter vc1b dc = $&level
  let level = (1 - b0) * $vs
  alter vc0b dc = $&level
  op
  let iload = i(vsense)
  set ilist = ( $ilist $&iload )
end
compose iout values $ilist
let inom = iout[16] / (0.75 + 16/62)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let step = 100 * (iout[$k + 1] - iout[$k]) / inom
  echo "step_pct = $&step"
end
let low = 100 * (iout[0] / inom - 1)
let high = 100 * (iout[31] / inom - 1)
let inom_ua = inom * 1e6
echo "span_low_pct = $&low"
echo "span_high_pct = $&high"
echo "inom_ua = $&inom_ua"
.endc
.end

drift_dc: output over temperature from operating points, dac at code 16 after calibration, no sequencer

.param vdd=3.3 vtrim=8

vsup vdd 0 {vdd}

* trim pins
et3 vtrim3 0 vdd 0 {floor(vtrim/8)-2*floor(vtrim/16)}
et2 vtrim2 0 vdd 0 {floor(vtrim/4)-2*floor(vtrim/8)}
et1 vtrim1 0 vdd 0 {floor(vtrim/2)-2*floor(vtrim/4)}
et0 vtrim0 0 vdd 0 {vtrim-2*floor(vtrim/2)}

* analog chain
xvref vdd 0 vx vbn vdd 0 vref
xreg vdd 0 vx vfb vbn vint vdd vint_reg
xdiv vint 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider
xi1 vint 0 i1 b1 b3 i1_gen
xi2 vdd 0 i2 b2 b3 vdd 0 i2_gen
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core

* dac at code 16 with cal low
xdac vdd 0 io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout vdd out_dac
vcal cal 0 0
vcalb calb 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vc4b c4b 0 0
vc3b c3b 0 {vdd}
vc2b c2b 0 {vdd}
vc1b c1b 0 {vdd}
vc0b c0b 0 {vdd}

* off-chip rcal and the distribution's diode on iout
rext rcal 0 100k
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

* the drift bench's temperatures; a shell variable keeps six digits, about 0.05 ppm/K of slope
.control
set values = ( )
foreach t -40 -10 27 50 75 100 125
  set temp = $t
  op
  let iout_a = vsense#branch
  set values = ( $values $&iout_a )
end
compose iout values $values
let room = iout[2]
let iout_room_ua = room*1e6
let iout_min_ua = vecmin(iout)*1e6
let drift_ppm = (vecmax(iout) - vecmin(iout))/room/165*1e6
let slope_ppm = (iout[6]/room - 1)/98*1e6
let cold_pct = (iout[0]/room - 1)*100
print iout_room_ua iout_min_ua drift_ppm slope_ppm cold_pct
.endc
.end

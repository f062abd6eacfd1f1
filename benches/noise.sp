noise: output current noise of the calibrated chain, dac code and vtrim held static, iout into the diode load
.param vdd=3.3 vddd=1.2 vtrim=8 code=16

* analog supply through its board impedance
vsup nsup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsup nsup vdd 2

.include benches/static_chain.inc

* iout read as a voltage, 1 V per A, for .noise
hprobe probe 0 vsense 1

.control

* the started state from a supply ramp, against the operating point that .noise takes
tran 0.1u 40u
let iout_ramp = vsense#branch[length(time) - 1]
op
let iout_ua = vsense#branch*1e6
let op_check_pct = 100*(vsense#branch/tran1.iout_ramp - 1)
let vint_v = v(vint)
echo "iout_ua = $&iout_ua"
echo "vint_v = $&vint_v"
echo "op_check_pct = $&op_check_pct"

* a chain that never started, or an operating point away from the started state, gives no figures
if abs(op_check_pct) gt 1 or iout_ua lt 1
  echo "Error: iout $&iout_ua uA at the operating point, $&op_check_pct % from the ramp"
  quit 1
end

noise v(probe) vsup dec 20 0.1 100k
let density = noise1.onoise_spectrum*1e12
let frequency = noise1.frequency
let at1k = abs(frequency/1e3 - 1) lt 1e-6
let at10 = abs(frequency/10 - 1) lt 1e-6
let at100k = abs(frequency/1e5 - 1) lt 1e-6
let noise_density_10hz_pa = vecmax(density*at10)
let noise_density_1khz_pa = vecmax(density*at1k)
let noise_density_100khz_pa = vecmax(density*at100k)
let noise_int_na = noise2.onoise_total*1e9
let noise_int_ppm = noise2.onoise_total/10u*1e6
echo "noise_density_10hz_pa = $&noise_density_10hz_pa"
echo "noise_density_1khz_pa = $&noise_density_1khz_pa"
echo "noise_density_100khz_pa = $&noise_density_100khz_pa"
echo "noise_int_na = $&noise_int_na"
echo "noise_int_ppm = $&noise_int_ppm"

* the curve, frequency in Hz and density in pA/rtHz
let index = 0
let points = length(frequency)
while index < points
  let f = frequency[index]
  let d = density[index]
  echo "noise_point = $&f $&d"
  let index = index + 1
end
.endc
.end

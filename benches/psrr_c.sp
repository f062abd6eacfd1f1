psrr: rejection of supply ripple on iout, calibrated chain with the dac code and vtrim held static
.param vdd=3.3 vddd=1.2 vtrim=8 code=16

* analog supply through its board impedance, unit ripple
vsup nsup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsup nsup vdd 2

.include benches/static_chain.inc

.option rshunt=1e15

.control
* the started state from a supply ramp, against the operating point that .ac takes
tran 0.1u 40u
let iout_ramp = vsense#branch[length(time) - 1]
op
let iout_ua = vsense#branch*1e6
let op_check_pct = 100*(vsense#branch/tran1.iout_ramp - 1)
echo "iout_ua = $&iout_ua"
echo "op_check_pct = $&op_check_pct"

* a chain that never started, or an operating point away from the started state, gives no figures
if abs(op_check_pct) gt 1 or iout_ua lt 1
  echo "Error: iout $&iout_ua uA at the operating point, $&op_check_pct % from the ramp"
  quit 1
end

* rejection in dB of iout per volt of ripple against iout itself, so 40 dB is 1 % of iout for 1 V
ac dec 20 0.1 100meg
let frequency = real(ac1.frequency)
let rejection = 20*log10(op1.vsense#branch/mag(vsense#branch))
let at1k = abs(frequency/1e3 - 1) lt 1e-6
let at100k = abs(frequency/1e5 - 1) lt 1e-6
let psrr_dc_db = rejection[0]
let psrr_1khz_db = vecmax(rejection*at1k - 1e3*(1 - at1k))
let psrr_100khz_db = vecmax(rejection*at100k - 1e3*(1 - at100k))
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"

* the curve, frequency in Hz and rejection in dB
let index = 0
let points = length(frequency)
while index < points
  let f = frequency[index]
  let r = rejection[index]
  echo "psrr_point = $&f $&r"
  let index = index + 1
end
.endc
.end

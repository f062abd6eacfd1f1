vint_loop: vint regulator loop gain by voltage injection at the amplifier feedback input, with its real load

vdd vdd 0 {vdd}
et3 vtrim3 0 vdd 0 1
et2 vtrim2 0 vdd 0 0
et1 vtrim1 0 vdd 0 0
et0 vtrim0 0 vdd 0 0

* vint generator, loop broken between the pass device and the divider
xref vdd 0 vx vbn vdd 0 vref
xreg vdd 0 vx vfb vbn vint vdd vint_reg
xdiv vsense 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* injection source: the regulator output is a few kohm against the divider's 0.8 Mohm,
* so the voltage probe alone is accurate up to well past the crossover
vinj vsense vint dc 0 ac 1

* load on vint as in the circuit: i1_gen and the core, with i2_gen and out_dac behind them
xi1 vint 0 i1g b1 b3 i1_gen
xi2 vdd 0 i2g b2 b3 vdd 0 i2_gen
vm1 i1g i1 0
vm2 i2g i2 0
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core
xdac vdd 0 io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout vdd out_dac
rext rcal 0 100k
cext rcal 0 10p
xload iout iout 0 0 sg13_hv_nmos w=4u l=4u ng=1

* dac at code 16 with cal high, through 1 kohm
ehigh high 0 vdd 0 1
vlow low 0 0
rcal1 high cal 1k
rcal2 low calb 1k
rc4 high c4 1k
rc3 low c3 1k
rc2 low c2 1k
rc1 low c1 1k
rc0 low c0 1k
rc4b low c4b 1k
rc3b high c3b 1k
rc2b high c2b 1k
rc1b high c1b 1k
rc0b high c0b 1k

* wire loads
xwvx vx 0 cparasitic c=20f
xwvfb vfb 0 cparasitic c=20f
xwvint vint 0 cparasitic c=100f
xwi1 i1 0 cparasitic c=30f
xwi2 i2 0 cparasitic c=50f
xwio io 0 cparasitic c=50f
xwb1 b1 0 cparasitic c=30f
xwb2 b2 0 cparasitic c=50f
xwb3 b3 0 cparasitic c=50f
xwrcal rcal 0 cparasitic c=200f

* second loop with the earlier stand-in load, about 10 uA in a pmos diode and 2 pf, heavier than the circuit's
xsref vdd 0 svx svbn vdd 0 vref
xsreg vdd 0 svx svfb svbn svint vdd vint_reg
xsdiv svsense 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 svfb vint_divider
vsinj svsense svint dc 0 ac 1
xsload 0 0 svint svint sg13_hv_pmos w=1u l=3.6u ng=1
xscload svint 0 cap_cmim w=36u l=36u

* the operating point shows that both self-biased generators run. The feed-forward capacitor sits on the middle
* tap, so the loop is measured at both end codes and at code 8, which runs last so that its figures and curves
* are the ones printed below the loop
.control
save vsense vint svsense svint vm1#branch vm2#branch
set margins = ( )
foreach code 0 15 8
  let bit = floor($code/8)
  alter et3 gain = $&bit
  let bit = floor($code/4) - 2*floor($code/8)
  alter et2 gain = $&bit
  let bit = floor($code/2) - 2*floor($code/4)
  alter et1 gain = $&bit
  let bit = $code - 2*floor($code/2)
  alter et0 gain = $&bit
  op
  let vint_v = v(vint)
  let i1_ua = vm1#branch*1e6
  let i2_ua = vm2#branch*1e6
  print vint_v i1_ua i2_ua
  ac dec 40 10 1g

  * real load
  let loop = -v(vint)/v(vsense)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac dc_gain_db find loop_db at=10
  meas ac peak_db_above max loop_db from=10meg to=1g
  meas ac ugf_hz when loop_db=0
  meas ac phase_ugf find loop_deg when loop_db=0
  let pm_real_deg = 180 + phase_ugf
  let ugf_khz = ugf_hz/1e3

  * stand-in load
  let sloop = -v(svint)/v(svsense)
  let sloop_db = db(sloop)
  let sloop_deg = cph(sloop)*180/pi
  meas ac sphase_ugf find sloop_deg when sloop_db=0
  let pm_standin_deg = 180 + sphase_ugf
  let pm_code = min(pm_real_deg, pm_standin_deg)
  echo "code $code: pm_real_deg $&pm_real_deg pm_standin_deg $&pm_standin_deg ugf_khz $&ugf_khz dc_gain_db $&dc_gain_db"
  set margins = ( $margins $&pm_code )
end
compose pm values $margins
let pm_deg = vecmin(pm)
print pm_deg pm_real_deg pm_standin_deg ugf_khz
.endc
.end

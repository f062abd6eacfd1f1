vint_loop: vint regulator loop gain by voltage injection at the amplifier feedback input


vddref vddref 0 {vdd}
vddreg vddreg 0 {vdd}
vdddiv vdddiv 0 {vdd}
vtrim1 vtrim1 0 {vdd}
vtrim0 vtrim0 0 0

* vint generator, loop broken between the pass device and the divider
xref vddref 0 vx vbn vref
xreg vddreg 0 vx vfb vbn vint vint_reg
xdiv vsense 0 vdddiv vtrim1 vtrim0 vfb vint_divider

* injection source: the regulator output is a few kohm against the divider's 0.8 Mohm,
* so the voltage probe alone is accurate up to well past the crossover
vinj vsense vint dc 0 ac 1

* load: about 10 uA in a diode-connected pmos, 2 pF
xmload 0 0 vint vint sg13_hv_pmos w=1u l=3.6u ng=1
xcload vint 0 cap_cmim w=36u l=36u

.control
save vsense vint
op
let vint_v = v(vint)
print vint_v
ac dec 40 10 1g
let loop = -v(vint)/v(vsense)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac peak_db_above max loop_db from=10meg to=1g
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf_hz/1e3
print pm_deg ugf_khz dc_gain_db
.endc
.end

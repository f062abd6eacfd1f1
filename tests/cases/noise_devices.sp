noise_devices: thermal noise of the kit's poly resistors and sg13_hv mos in .noise, against 4kT/R and 4kT gm
.param vdd=3.3

* each device fed from an ideal current source, its noise read as a voltage at the fed node
ia 0 nra dc 1u ac 1
xra nra 0 0 rhigh w=1u l=20u
ib 0 nrb dc 10u
xrb nrb 0 0 rsil w=1u l=200u
ic 0 nrc dc 1u
xrc nrc 0 0 rppd w=1u l=70u
id 0 nmn dc 1u
xmn nmn nmn 0 0 sg13_hv_nmos w=4u l=4u ng=1
ie nmp 0 dc 1u
xmp nmp nmp vsup vsup sg13_hv_pmos w=4u l=4u ng=1
if 0 nsw dc 0
xsw nsw vsup 0 0 sg13_hv_nmos w=2u l=0.5u ng=1
vsup vsup 0 {vdd}

* densities at 100 khz, where flicker noise has faded, against 4kT at 27 C
.control
op
let rhigh_ohm = v(nra)/1u
let rsil_ohm = v(nrb)/10u
let rppd_ohm = v(nrc)/1u
let gm_n = @n.xmn.nsg13_hv_nmos[gm] + @n.xmn.nsg13_hv_nmos[gds]
let gm_p = @n.xmp.nsg13_hv_pmos[gm] + @n.xmp.nsg13_hv_pmos[gds]
let gm_sat_n = @n.xmn.nsg13_hv_nmos[gm]
let gm_sat_p = @n.xmp.nsg13_hv_pmos[gm]
let gds_sw = @n.xsw.nsg13_hv_nmos[gds]
let fourkt = 4*1.380649e-23*300.15
noise v(nra) ia dec 1 10k 100k
let rhigh_noise_ratio = noise1.onoise_spectrum[1]^2/(op1.fourkt*op1.rhigh_ohm)
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
noise v(nrb) ia dec 1 10k 100k
let rsil_noise_ratio = noise3.onoise_spectrum[1]^2/(op1.fourkt*op1.rsil_ohm)
echo "rsil_noise_ratio = $&rsil_noise_ratio"
noise v(nrc) ia dec 1 10k 100k
let rppd_noise_ratio = noise5.onoise_spectrum[1]^2/(op1.fourkt*op1.rppd_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
noise v(nmn) ia dec 1 10k 100k
let nmos_noise_ratio = (noise7.onoise_spectrum[1]*op1.gm_n)^2/(op1.fourkt*op1.gm_sat_n)
echo "nmos_noise_ratio = $&nmos_noise_ratio"
noise v(nmp) ia dec 1 10k 100k
let pmos_noise_ratio = (noise9.onoise_spectrum[1]*op1.gm_p)^2/(op1.fourkt*op1.gm_sat_p)
echo "pmos_noise_ratio = $&pmos_noise_ratio"
noise v(nsw) ia dec 1 10k 100k
let switch_noise_ratio = noise11.onoise_spectrum[1]^2*op1.gds_sw/op1.fourkt
echo "switch_noise_ratio = $&switch_noise_ratio"
.endc
.end

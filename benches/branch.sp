branch: operating point of the analog chain after a supply ramp, vref through out_dac at code 16 with cal high

.param vdd=3.3 vddd=1.2 vtrim=8

* a 0.1 fF floor on every node and a 50 ns longest step keep the time step from stalling as the first devices
* turn on at fs and -40 C
.option cshunt=1e-16

* supply ramp, the dc value serves the trim operating points
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* static pins, vdd level through 1 kohm
ehigh high 0 vdd 0 1
vlow low 0 0
* the run's code until tsweep; after it, in the run at the nominal code 8 only, the codes 0 to 15 in turn, one every
* tslot, so that the trim steps come from the settled transient and not from operating points, which on the
* drawn i2_gen can fail and fall back to a pseudo-transient that finds the dead state
.param tsweep=40u tslot=3u sweep={vtrim == 8 ? 1 : 0}
* the sweep counts up one code a slot, each bit a 0/1 wave with 50 ns edges, since a step stalls the time step
vsw3 sw3 0 pwl(0 1 {tsweep} 1 {tsweep+50n} 0 {tsweep+8*tslot} 0 {tsweep+8*tslot+50n} 1)
vsw2 sw2 0 pulse(0 1 {tsweep+4*tslot} 50n 50n {4*tslot-50n} {8*tslot})
vsw1 sw1 0 pulse(0 1 {tsweep+2*tslot} 50n 50n {2*tslot-50n} {4*tslot})
vsw0 sw0 0 pulse(0 1 {tsweep+tslot} 50n 50n {tslot-50n} {2*tslot})
bt3 nt3 0 v = v(vdd) * (sweep > 0.5 ? v(sw3) : {floor(vtrim/8)-2*floor(vtrim/16)})
bt2 nt2 0 v = v(vdd) * (sweep > 0.5 ? v(sw2) : {floor(vtrim/4)-2*floor(vtrim/8)})
bt1 nt1 0 v = v(vdd) * (sweep > 0.5 ? v(sw1) : {floor(vtrim/2)-2*floor(vtrim/4)})
bt0 nt0 0 v = v(vdd) * (sweep > 0.5 ? v(sw0) : {vtrim-2*floor(vtrim/2)})
rt3 nt3 vtrim3 1k
rt2 nt2 vtrim2 1k
rt1 nt1 vtrim1 1k
rt0 nt0 vtrim0 1k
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

* vint generator
xvref vdd 0 vx vbn vdd 0 vref
xreg vdd 0 vx vfb vbn vint vdd vint_reg
xdiv vint 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* square-root core, with current meters at its ports
xi1 vint 0 i1g b1 b3 i1_gen
xi2 vdd 0 i2g b2 b3 vdd 0 i2_gen
vm1 i1g i1 0
vm2 i2g i2 0
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core
.include benches/core_probe.inc

* replicas of i1_gen's output devices on its labelled gate net
ep_g5 p_g5 0 xi1.g5 0 1
ep_i1g p_i1g 0 i1g 0 1
xpm8 p_i1g p_g5 p_vint p_vint sg13_hv_pmos w=6u l=10u ng=2
xpm8b p_b1 p_g5 p_vint p_vint sg13_hv_pmos w=3u l=10u ng=1
xpm8c p_b3 p_g5 p_vint p_vint sg13_hv_pmos w=1.5u l=10u ng=1

* output dac
vmo iod io 0
xdac vdd 0 iod cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout vdd out_dac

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
xwiout iout 0 cparasitic c=200f
xwvtrim3 vtrim3 0 cparasitic c=50f
xwvtrim2 vtrim2 0 cparasitic c=50f
xwvtrim1 vtrim1 0 cparasitic c=50f
xwvtrim0 vtrim0 0 cparasitic c=50f

* off-chip rcal and the distribution's diode on iout
rext rcal 0 100k
cext rcal 0 10p
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

.control
save vdd vint vx vtrim3 vtrim2 vtrim1 vtrim0 vsup#branch vm1#branch vm2#branch vmo#branch
save @n.xpm1.nsg13_hv_pmos[ids] @n.xpm8.nsg13_hv_pmos[vds] @n.xpm8.nsg13_hv_pmos[vdss]
save @n.xpm8b.nsg13_hv_pmos[vds] @n.xpm8b.nsg13_hv_pmos[vdss] @n.xpm8c.nsg13_hv_pmos[vds] @n.xpm8c.nsg13_hv_pmos[vdss]
save @n.xpms1i.nsg13_hv_nmos[vds] @n.xpms1i.nsg13_hv_nmos[vdss] @n.xpmc1i.nsg13_hv_nmos[vds] @n.xpmc1i.nsg13_hv_nmos[vdss]
save @n.xpms1o.nsg13_hv_nmos[vds] @n.xpms1o.nsg13_hv_nmos[vdss] @n.xpmc1o.nsg13_hv_nmos[vds] @n.xpmc1o.nsg13_hv_nmos[vdss]
save @n.xpms2i.nsg13_hv_nmos[vds] @n.xpms2i.nsg13_hv_nmos[vdss] @n.xpmc2i.nsg13_hv_nmos[vds] @n.xpmc2i.nsg13_hv_nmos[vdss]
save @n.xpms2o.nsg13_hv_nmos[vds] @n.xpms2o.nsg13_hv_nmos[vdss] @n.xpmc2o.nsg13_hv_nmos[vds] @n.xpmc2o.nsg13_hv_nmos[vdss]
save @n.xpms3i.nsg13_hv_nmos[vds] @n.xpms3i.nsg13_hv_nmos[vdss] @n.xpmc3i.nsg13_hv_nmos[vds] @n.xpmc3i.nsg13_hv_nmos[vdss]
save @n.xpms4.nsg13_hv_nmos[vds] @n.xpms4.nsg13_hv_nmos[vdss] @n.xpmc4.nsg13_hv_nmos[vds] @n.xpmc4.nsg13_hv_nmos[vdss]
save @n.xpmso.nsg13_hv_nmos[vds] @n.xpmso.nsg13_hv_nmos[vdss] @n.xpmco.nsg13_hv_nmos[vds] @n.xpmco.nsg13_hv_nmos[vdss]
save @n.xpm2.nsg13_hv_pmos[ids]

* supply ramp, read once settled at 40 us, then the code sweep of the run at code 8
tran 0.1u 88u 0 50n
let n = floor(mean(time le 40u) * length(time) - 0.5)
let i1_ua = vm1#branch[n]*1e6
let i2_ua = vm2#branch[n]*1e6
let io_ua = vmo#branch[n]*1e6
let vint_v = v(vint)[n]
let vx_v = v(vx)[n]
let idd_ua = -vsup#branch[n]*1e6
let i1_track_pct = 100*(@n.xpm1.nsg13_hv_pmos[ids][n]*1e6/i1_ua - 1)
let i2_track_pct = 100*(@n.xpm2.nsg13_hv_pmos[ids][n]*1e6/i2_ua - 1)
print i1_ua i2_ua io_ua vint_v vx_v i1_track_pct i2_track_pct idd_ua

* saturation margins under vint
let margin = vector(17)
let m8_margin_v = abs(@n.xpm8.nsg13_hv_pmos[vds][n]) - abs(@n.xpm8.nsg13_hv_pmos[vdss][n])
let margin[0] = m8_margin_v
let sink_i1_in_margin_v = @n.xpms1i.nsg13_hv_nmos[vds][n] - @n.xpms1i.nsg13_hv_nmos[vdss][n]
let margin[1] = sink_i1_in_margin_v
let cas_i1_in_margin_v = @n.xpmc1i.nsg13_hv_nmos[vds][n] - @n.xpmc1i.nsg13_hv_nmos[vdss][n]
let margin[2] = cas_i1_in_margin_v
let sink_i1_margin_v = @n.xpms1o.nsg13_hv_nmos[vds][n] - @n.xpms1o.nsg13_hv_nmos[vdss][n]
let margin[3] = sink_i1_margin_v
let cas_i1_margin_v = @n.xpmc1o.nsg13_hv_nmos[vds][n] - @n.xpmc1o.nsg13_hv_nmos[vdss][n]
let margin[4] = cas_i1_margin_v
let sink_i2_in_margin_v = @n.xpms2i.nsg13_hv_nmos[vds][n] - @n.xpms2i.nsg13_hv_nmos[vdss][n]
let margin[5] = sink_i2_in_margin_v
let cas_i2_in_margin_v = @n.xpmc2i.nsg13_hv_nmos[vds][n] - @n.xpmc2i.nsg13_hv_nmos[vdss][n]
let margin[6] = cas_i2_in_margin_v
let sink_i2_margin_v = @n.xpms2o.nsg13_hv_nmos[vds][n] - @n.xpms2o.nsg13_hv_nmos[vdss][n]
let margin[7] = sink_i2_margin_v
let cas_i2_margin_v = @n.xpmc2o.nsg13_hv_nmos[vds][n] - @n.xpmc2o.nsg13_hv_nmos[vdss][n]
let margin[8] = cas_i2_margin_v
let sink_io_in_margin_v = @n.xpms3i.nsg13_hv_nmos[vds][n] - @n.xpms3i.nsg13_hv_nmos[vdss][n]
let margin[9] = sink_io_in_margin_v
let cas_io_in_margin_v = @n.xpmc3i.nsg13_hv_nmos[vds][n] - @n.xpmc3i.nsg13_hv_nmos[vdss][n]
let margin[10] = cas_io_in_margin_v
let sink_m4_margin_v = @n.xpms4.nsg13_hv_nmos[vds][n] - @n.xpms4.nsg13_hv_nmos[vdss][n]
let margin[11] = sink_m4_margin_v
let cas_m4_margin_v = @n.xpmc4.nsg13_hv_nmos[vds][n] - @n.xpmc4.nsg13_hv_nmos[vdss][n]
let margin[12] = cas_m4_margin_v
let sink_io_margin_v = @n.xpmso.nsg13_hv_nmos[vds][n] - @n.xpmso.nsg13_hv_nmos[vdss][n]
let margin[13] = sink_io_margin_v
let cas_io_margin_v = @n.xpmco.nsg13_hv_nmos[vds][n] - @n.xpmco.nsg13_hv_nmos[vdss][n]
let margin[14] = cas_io_margin_v
let m8b_margin_v = abs(@n.xpm8b.nsg13_hv_pmos[vds][n]) - abs(@n.xpm8b.nsg13_hv_pmos[vdss][n])
let margin[15] = m8b_margin_v
let m8c_margin_v = abs(@n.xpm8c.nsg13_hv_pmos[vds][n]) - abs(@n.xpm8c.nsg13_hv_pmos[vdss][n])
let margin[16] = m8c_margin_v
let margin_min_v = vecmin(margin)
print m8_margin_v sink_i1_in_margin_v cas_i1_in_margin_v sink_i1_margin_v cas_i1_margin_v
print sink_i2_in_margin_v cas_i2_in_margin_v sink_i2_margin_v cas_i2_margin_v sink_io_in_margin_v
print cas_io_in_margin_v sink_m4_margin_v cas_m4_margin_v sink_io_margin_v cas_io_margin_v m8b_margin_v m8c_margin_v
print margin_min_v

* trim codes from the settled end of each slot of the sweep, which the run at code 8 makes
let vtop = v(vdd)[n]
let code_run = 8*(v(vtrim3)[n] gt vtop/2) + 4*(v(vtrim2)[n] gt vtop/2) + 2*(v(vtrim1)[n] gt vtop/2) + (v(vtrim0)[n] gt vtop/2)
set code_run = $&code_run
if $code_run = 8
let vint_code = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tread = 40u + ($code + 1) * 3u - 0.2u
  meas tran vread find v(vint) at=$&tread
  let vint_code[$code] = vread
end
* the sweep's code 8 against the settled ramp, so an unsettled slot shows
let vint_sweep_check_mv = (vint_code[8] - vint_v) * 1e3
let vint_code0_v = vint_code[0]
let vint_code8_v = vint_code[8]
let vint_code15_v = vint_code[15]
let step = vint_code[1,15] - vint_code[0,14]
let vint_step_min_mv = vecmin(step)*1e3
let vint_step_max_mv = vecmax(step)*1e3
print vint_sweep_check_mv vint_code0_v vint_code8_v vint_code15_v vint_step_min_mv vint_step_max_mv
end
.endc
.end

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
et3 nt3 0 vdd 0 {floor(vtrim/8)-2*floor(vtrim/16)}
et2 nt2 0 vdd 0 {floor(vtrim/4)-2*floor(vtrim/8)}
et1 nt1 0 vdd 0 {floor(vtrim/2)-2*floor(vtrim/4)}
et0 nt0 0 vdd 0 {vtrim-2*floor(vtrim/2)}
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

* supply ramp, read once settled
tran 0.1u 40u 0 50n
let n = length(time) - 1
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

* trim codes from operating points on the full supply, the run code checks them against the ramp. Each operating
* point costs about 4 s on the drawn i2_gen, so only a run at the nominal code 8 steps through the codes
* a shell variable keeps six digits, so vint is carried as whole millivolts plus the fraction
let vtop = v(vdd)[n]
let code_run = 8*(v(vtrim3)[n] gt vtop/2) + 4*(v(vtrim2)[n] gt vtop/2) + 2*(v(vtrim1)[n] gt vtop/2) + (v(vtrim0)[n] gt vtop/2)
set code_run = $&code_run
if $code_run = 8
set vint_run = $&vint_v
set wholes = ( )
set parts = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alter et3 gain = $&bit3
  alter et2 gain = $&bit2
  alter et1 gain = $&bit1
  alter et0 gain = $&bit0
  op
  let vend = v(vint)*1e3
  let whole = floor(vend)
  let part = vend - whole
  set wholes = ( $wholes $&whole )
  set parts = ( $parts $&part )
  if $code = $code_run
    let vint_op_check_mv = vend - $vint_run*1e3
    print vint_op_check_mv
  end
end
compose whole values $wholes
compose part values $parts
let vint_code = (whole + part)/1e3
let vint_code0_v = vint_code[0]
let vint_code8_v = vint_code[8]
let vint_code15_v = vint_code[15]
let step = vint_code[1,15] - vint_code[0,14]
let vint_step_min_mv = vecmin(step)*1e3
let vint_step_max_mv = vecmax(step)*1e3
print vint_code0_v vint_code8_v vint_code15_v vint_step_min_mv vint_step_max_mv
end
.endc
.end

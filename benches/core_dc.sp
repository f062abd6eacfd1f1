core_dc: i1_gen, i2_gen and sqrt_core operating point, temperature exponents and vint sensitivity

.param vint_set=2.35
.csparam vint_set={vint_set}

* supplies
vdd vdd 0 {vdd}
vsupply vint_src 0 {vint_set}
rint vint_src vint 4

* blocks
xi1 vint 0 i1g b1 b3 i1_gen
xi2 vdd 0 i2g b2 b3 vdd 0 i2_gen
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core
.include benches/core_probe.inc

* current meters between the blocks
vm1 i1g i1 0
vm2 i2g i2 0
vmo vdd vdd_out 0

* out_dac input stand-in, 12 unit devices
xload io io vdd_out vdd_out sg13_hv_pmos w=24u l=8u ng=12

* wire loads
cw1 i1 0 50f
cw2 i2 0 50f
cw3 io 0 50f
cw4 vint 0 50f

.control
save vm1#branch vm2#branch vmo#branch vint io xcore.c xi2.st
op

let i1_ua = vm1#branch*1e6
let i2_ua = vm2#branch*1e6
let i1_core_ua = @n.xpm1.nsg13_hv_pmos[ids]*1e6
let i2_core_ua = @n.xpm2.nsg13_hv_pmos[ids]*1e6
let io_ua = vmo#branch*1e6
let io_sqrt_ratio = io_ua/sqrt(i1_core_ua*i2_core_ua)
let vint_v = v(vint)
let vsd_mf_v = v(vint)-v(xcore.c)
print i1_ua i2_ua i1_core_ua i2_core_ua io_ua io_sqrt_ratio vint_v vsd_mf_v
let i1_core_err_pct = 100*(i1_core_ua/i1_ua-1)
let i2_core_err_pct = 100*(i2_core_ua/i2_ua-1)
print i1_core_err_pct i2_core_err_pct

* started state of the beta multiplier
let i2gen_startup_v = v(xi2.st)
print i2gen_startup_v
if i2_ua < 0.5
  echo "i2_started = 0"
else
  echo "i2_started = 1"
end

* saturation margins in the vint domain
let m8_margin_v = @n.xi1.xm8.nsg13_hv_pmos[vds]-@n.xi1.xm8.nsg13_hv_pmos[vdss]
let sink_i1_in_margin_v = @n.xpms1i.nsg13_hv_nmos[vds]-@n.xpms1i.nsg13_hv_nmos[vdss]
let cas_i1_in_margin_v = @n.xpmc1i.nsg13_hv_nmos[vds]-@n.xpmc1i.nsg13_hv_nmos[vdss]
let sink_i1_margin_v = @n.xpms1o.nsg13_hv_nmos[vds]-@n.xpms1o.nsg13_hv_nmos[vdss]
let cas_i1_margin_v = @n.xpmc1o.nsg13_hv_nmos[vds]-@n.xpmc1o.nsg13_hv_nmos[vdss]
let sink_i2_in_margin_v = @n.xpms2i.nsg13_hv_nmos[vds]-@n.xpms2i.nsg13_hv_nmos[vdss]
let cas_i2_in_margin_v = @n.xpmc2i.nsg13_hv_nmos[vds]-@n.xpmc2i.nsg13_hv_nmos[vdss]
let sink_i2_margin_v = @n.xpms2o.nsg13_hv_nmos[vds]-@n.xpms2o.nsg13_hv_nmos[vdss]
let cas_i2_margin_v = @n.xpmc2o.nsg13_hv_nmos[vds]-@n.xpmc2o.nsg13_hv_nmos[vdss]
let sink_io_in_margin_v = @n.xpms3i.nsg13_hv_nmos[vds]-@n.xpms3i.nsg13_hv_nmos[vdss]
let cas_io_in_margin_v = @n.xpmc3i.nsg13_hv_nmos[vds]-@n.xpmc3i.nsg13_hv_nmos[vdss]
let sink_m4_margin_v = @n.xpms4.nsg13_hv_nmos[vds]-@n.xpms4.nsg13_hv_nmos[vdss]
let cas_m4_margin_v = @n.xpmc4.nsg13_hv_nmos[vds]-@n.xpmc4.nsg13_hv_nmos[vdss]
let sink_io_margin_v = @n.xpmso.nsg13_hv_nmos[vds]-@n.xpmso.nsg13_hv_nmos[vdss]
let cas_io_margin_v = @n.xpmco.nsg13_hv_nmos[vds]-@n.xpmco.nsg13_hv_nmos[vdss]
print m8_margin_v sink_i1_in_margin_v cas_i1_in_margin_v sink_i1_margin_v cas_i1_margin_v
print sink_i2_in_margin_v cas_i2_in_margin_v sink_i2_margin_v cas_i2_margin_v
print sink_io_in_margin_v cas_io_in_margin_v sink_m4_margin_v cas_m4_margin_v sink_io_margin_v cas_io_margin_v
let m1_gm_id_nut = @n.xpm1.nsg13_hv_pmos[ids]/@n.xpm1.nsg13_hv_pmos[gm]
let m2_gm_id_nut = @n.xpm2.nsg13_hv_pmos[ids]/@n.xpm2.nsg13_hv_pmos[gm]
print m1_gm_id_nut m2_gm_id_nut

* i2_gen saturation margins on vdd
let i2gen_sink_margin_v = @n.xi2.xmna.nsg13_hv_nmos[vds]-@n.xi2.xmna.nsg13_hv_nmos[vdss]
let i2gen_sink_b_margin_v = @n.xi2.xmnb.nsg13_hv_nmos[vds]-@n.xi2.xmnb.nsg13_hv_nmos[vdss]
let i2gen_ncas_margin_v = @n.xi2.xmnca.nsg13_hv_nmos[vds]-@n.xi2.xmnca.nsg13_hv_nmos[vdss]
let i2gen_ncas_b_margin_v = @n.xi2.xmncb.nsg13_hv_nmos[vds]-@n.xi2.xmncb.nsg13_hv_nmos[vdss]
let i2gen_pmos_margin_v = @n.xi2.xmpa.nsg13_hv_pmos[vds]-@n.xi2.xmpa.nsg13_hv_pmos[vdss]
let i2gen_pmos_b_margin_v = @n.xi2.xmpb.nsg13_hv_pmos[vds]-@n.xi2.xmpb.nsg13_hv_pmos[vdss]
let i2gen_pcas_margin_v = @n.xi2.xmca.nsg13_hv_pmos[vds]-@n.xi2.xmca.nsg13_hv_pmos[vdss]
let i2gen_pcas_b_margin_v = @n.xi2.xmcb.nsg13_hv_pmos[vds]-@n.xi2.xmcb.nsg13_hv_pmos[vdss]
let i2gen_out_margin_v = @n.xi2.xmpo.nsg13_hv_pmos[vds]-@n.xi2.xmpo.nsg13_hv_pmos[vdss]
let i2gen_out_cas_margin_v = @n.xi2.xmco.nsg13_hv_pmos[vds]-@n.xi2.xmco.nsg13_hv_pmos[vdss]
print i2gen_sink_margin_v i2gen_sink_b_margin_v i2gen_ncas_margin_v i2gen_ncas_b_margin_v
print i2gen_pmos_margin_v i2gen_pmos_b_margin_v i2gen_pcas_margin_v i2gen_pcas_b_margin_v i2gen_out_margin_v i2gen_out_cas_margin_v

* io node and the lowest io voltage that keeps the output pair saturated
let io_node_v = v(io)
let io_compliance_v = v(io)-@n.xpmco.nsg13_hv_nmos[vds]+@n.xpmco.nsg13_hv_nmos[vdss]+0.1
print io_node_v io_compliance_v

* temperature sweep, vint swept at each temperature (plots dc1 to dc5)
foreach t -40 0 27 70 125
  set temp = $t
  dc vsupply 2.1 2.7 0.005
end

let vsweep = dc3.vint
let io_cold = dc1.vmo#branch
let io_room = dc3.vmo#branch
let io_hot = dc5.vmo#branch
let a = (dc1.vmo#branch+dc2.vmo#branch+abs(dc1.vmo#branch-dc2.vmo#branch))/2
let b = (dc4.vmo#branch+dc5.vmo#branch+abs(dc4.vmo#branch-dc5.vmo#branch))/2
let c = (a+b+abs(a-b))/2
let io_max = (c+io_room+abs(c-io_room))/2
let a = (dc1.vmo#branch+dc2.vmo#branch-abs(dc1.vmo#branch-dc2.vmo#branch))/2
let b = (dc4.vmo#branch+dc5.vmo#branch-abs(dc4.vmo#branch-dc5.vmo#branch))/2
let c = (a+b-abs(a-b))/2
let io_min = (c+io_room-abs(c-io_room))/2
let box_ppm = (io_max-io_min)/io_room/165*1e6

* fixed vint
let k = floor((vint_set-2.1)/0.005+0.5)
let tlog = ln(398.15/233.15)
let i1_exp = ln(dc5.vm1#branch[k]/dc1.vm1#branch[k])/tlog
let i2_exp = ln(dc5.vm2#branch[k]/dc1.vm2#branch[k])/tlog
let io_exp = ln(io_hot[k]/io_cold[k])/tlog
let io_tc_ppm = box_ppm[k]
let io_endpoint_ppm = (io_hot[k]-io_cold[k])/io_room[k]/165*1e6
print i1_exp i2_exp io_exp io_tc_ppm io_endpoint_ppm

* vint sensitivity at 27 C, plus and minus 50 mV
let dio_dvint_pct_mv = 0.1*(io_room[k+10]-io_room[k-10])/(vsweep[k+10]-vsweep[k-10])/io_room[k]
let dvint_dt_needed_mv_k = -1e3*(io_hot[k]-io_cold[k])/165/((io_room[k+10]-io_room[k-10])/(vsweep[k+10]-vsweep[k-10]))
print dio_dvint_pct_mv dvint_dt_needed_mv_k

* vint that flattens io with vint held constant
let best_box_ppm = vecmin(box_ppm)
let best_vint = vecmax((box_ppm le best_box_ppm)*vsweep)
let rise = io_hot-io_cold
let n = length(rise)*mean(rise gt 0)
let rise_sign = rise[0]*rise[length(rise)-1]
if rise_sign < 0
  if rise[0] < 0
    let n = length(rise)*mean(rise lt 0)
  end
  let flat_vint_endpoint = vsweep[n-1]-rise[n-1]*(vsweep[n]-vsweep[n-1])/(rise[n]-rise[n-1])
else
  let flat_vint_endpoint = 0
end
print best_vint best_box_ppm flat_vint_endpoint
.endc
.end

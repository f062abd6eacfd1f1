vint_dc: vint generator operating point, trim codes, temperature slope and line

* supplies, one per block for the current split
vddref vddref 0 {vdd}
vddreg vddreg 0 {vdd}
vdddiv vdddiv 0 {vdd}

* trim code 8
vtrim3 vtrim3 0 {vdd}
vtrim2 vtrim2 0 0
vtrim1 vtrim1 0 0
vtrim0 vtrim0 0 0

* vint generator
xref vddref 0 vx vbn vddref 0 vref
xreg vddreg 0 vx vfb vbn vint vddreg vint_reg
xdiv vint 0 vdddiv vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* load: about 10 uA in a diode-connected pmos, 2 pF
vload vint vl 0
xmload 0 0 vl vl sg13_hv_pmos w=1u l=3.6u ng=1
xcload vint 0 cap_cmim w=36u l=36u

.control
save all @n.xref.xmp1.nsg13_hv_pmos[ids] @n.xref.xmw4.nsg13_hv_pmos[ids] @n.xref.xmst.nsg13_hv_nmos[ids] @n.xreg.xmt1.nsg13_hv_nmos[vds] @n.xreg.xmt1.nsg13_hv_nmos[vdss] @n.xreg.xmp.nsg13_hv_pmos[vds] @n.xreg.xmp.nsg13_hv_pmos[vdss] @n.xref.xmn2.nsg13_hv_nmos[vds] @n.xref.xmn2.nsg13_hv_nmos[vdss]

* operating point at the corner
op
let vint_v = v(vint)
let vx_v = v(vx)
let offset_mv = (v(vfb) - v(vx))*1e3
let idd_ua = -(vddref#branch + vddreg#branch + vdddiv#branch)*1e6
let iload_ua = vload#branch*1e6
let iblocks_ua = idd_ua - iload_ua
let ivref_ua = -vddref#branch*1e6
let ireg_ua = -vddreg#branch*1e6 - iload_ua
let iref_ua = @n.xref.xmp1.nsg13_hv_pmos[ids]*1e6
let istartleg_ua = @n.xref.xmw4.nsg13_hv_pmos[ids]*1e6
let istart_inject_na = @n.xref.xmst.nsg13_hv_nmos[ids]*1e9
let tail_margin_v = @n.xreg.xmt1.nsg13_hv_nmos[vds] - @n.xreg.xmt1.nsg13_hv_nmos[vdss]
let pass_margin_v = abs(@n.xreg.xmp.nsg13_hv_pmos[vds]) - abs(@n.xreg.xmp.nsg13_hv_pmos[vdss])
let mn2_margin_v = @n.xref.xmn2.nsg13_hv_nmos[vds] - @n.xref.xmn2.nsg13_hv_nmos[vdss]
let dropout_v = v(vddreg) - v(vint)
print vint_v vx_v offset_mv idd_ua iblocks_ua iload_ua ivref_ua ireg_ua iref_ua istartleg_ua istart_inject_na
print tail_margin_v pass_margin_v mn2_margin_v dropout_v
set vnom = "$&v(vddref)"

* trim codes 0 and 15 around code 8
set code8 = "$&v(vint)"
alter vtrim3 dc = 0
op
let vint_code0_v = v(vint)
print vint_code0_v
set code0 = "$&v(vint)"
alter vtrim3 dc = $vnom
alter vtrim2 dc = $vnom
alter vtrim1 dc = $vnom
alter vtrim0 dc = $vnom
op
let vint_code15_v = v(vint)
print vint_code15_v
set code15 = "$&v(vint)"
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let step_mv = ($code15 - $code0)/15*1e3
let step_pct = step_mv/($code8*10)
print step_mv step_pct

* line, 3.0 to 3.6 v
alter vddref dc = 3.0
alter vddreg dc = 3.0
alter vdddiv dc = 3.0
alter vtrim3 dc = 3.0
op
set vlow = "$&v(vint)"
alter vddref dc = 3.6
alter vddreg dc = 3.6
alter vdddiv dc = 3.6
alter vtrim3 dc = 3.6
op
let vint_line_mv = (v(vint) - $vlow)*1e3
print vint_line_mv
alter vddref dc = $vnom
alter vddreg dc = $vnom
alter vdddiv dc = $vnom
alter vtrim3 dc = $vnom

* temperature sweep
set temp = -40
op
set vcold = "$&v(vint)"
set iref_cold = "$&@n.xref.xmp1.nsg13_hv_pmos[ids]"
set temp = 27
op
set vroom = "$&v(vint)"
set temp = 125
op
let dvint_dt_mv = (v(vint) - $vcold)/165*1e3
let vint_125_v = v(vint)
let vint_m40_v = $vcold
let vint_curv_mv = ($vroom - ($vcold + (v(vint) - $vcold)*67/165))*1e3
let iref_m40_ua = $iref_cold*1e6
let iref_125_ua = @n.xref.xmp1.nsg13_hv_pmos[ids]*1e6
print dvint_dt_mv vint_m40_v vint_125_v vint_curv_mv iref_m40_ua iref_125_ua
.endc
.end

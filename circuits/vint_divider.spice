.subckt vint_divider vint vss vdd vtrim1 vtrim0 vfb

* divider string
xrt1 vint r1 vss rhigh w=1u l=40u
xrt2 r1 r2 vss rhigh w=1u l=40u
xrt3 r2 r3 vss rhigh w=1u l=40u
xrt4 r3 r4 vss rhigh w=1u l=40u
xrt5 r4 r5 vss rhigh w=1u l=40u
xrt6 r5 r6 vss rhigh w=1u l=40u
xrt7 r6 r7 vss rhigh w=1u l=40u
* the split of 67 um between xrfit and xrb6 puts code 2 at 0.445 of vint (2.31 v at tt), chosen from drift runs
xrfit r7 tap0 vss rhigh w=1u l=22.9u
xrs0 tap0 tap1 vss rhigh w=1u l=1.35u ; one step, about 0.6 % of vint
xrs1 tap1 tap2 vss rhigh w=1u l=1.35u
xrs2 tap2 tap3 vss rhigh w=1u l=1.35u
xrb1 tap3 b1 vss rhigh w=1u l=40u
xrb2 b1 b2 vss rhigh w=1u l=40u
xrb3 b2 b3 vss rhigh w=1u l=40u
xrb4 b3 b4 vss rhigh w=1u l=40u
xrb5 b4 b5 vss rhigh w=1u l=40u
xrb6 b5 vss vss rhigh w=1u l=44.1u ; the other part of the 67 um split, see xrfit

* feed-forward cap, cancels the pole of the tap resistance with the amplifier input
xcff vint tap2 cap_cmim w=12u l=12u

* trim decode
xi1p t1b vtrim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xi1n t1b vtrim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi0p t0b vtrim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xi0n t0b vtrim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs0pa s0a vtrim1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs0pb sel0 vtrim0 s0a vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs0na sel0 vtrim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs0nb sel0 vtrim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs1pa s1a vtrim1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs1pb sel1 t0b s1a vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs1na sel1 vtrim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs1nb sel1 t0b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs2pa s2a t1b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs2pb sel2 vtrim0 s2a vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs2na sel2 t1b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs2nb sel2 vtrim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs3pa s3a t1b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs3pb sel3 t0b s3a vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs3na sel3 t1b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs3nb sel3 t0b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* tap switches
xsw0 tap0 sel0 vfb vss sg13_hv_nmos w=1u l=0.5u ng=1 ; taps sit near 1 v, an nmos alone has 2 v of drive from vdd
xsw1 tap1 sel1 vfb vss sg13_hv_nmos w=1u l=0.5u ng=1
xsw2 tap2 sel2 vfb vss sg13_hv_nmos w=1u l=0.5u ng=1
xsw3 tap3 sel3 vfb vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends

.subckt vint_divider vint vss vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb

* upper string
xrt1 vint r1 vss rhigh w=1u l=40u
xrt2 r1 r2 vss rhigh w=1u l=40u
xrt3 r2 r3 vss rhigh w=1u l=40u
xrt4 r3 r4 vss rhigh w=1u l=40u
xrt5 r4 r5 vss rhigh w=1u l=40u
xrt6 r5 r6 vss rhigh w=1u l=40u
xrt7 r6 r7 vss rhigh w=1u l=40u
* the split between xrfit and xrb6 places code 8 at the box-method optimum of the typical part
xrfit r7 tap0 vss rhigh w=1u l=19.31u

* tap string, code 0 at the top gives the lowest vint
xrs0 tap0 tap1 vss rhigh w=2u l=1.39u ; one step, 0.29 % of vint, 2 um wide for matching
xrs1 tap1 tap2 vss rhigh w=2u l=1.39u
xrs2 tap2 tap3 vss rhigh w=2u l=1.39u
xrs3 tap3 tap4 vss rhigh w=2u l=1.39u
xrs4 tap4 tap5 vss rhigh w=2u l=1.39u
xrs5 tap5 tap6 vss rhigh w=2u l=1.39u
xrs6 tap6 tap7 vss rhigh w=2u l=1.39u
xrs7 tap7 tap8 vss rhigh w=2u l=1.39u
xrs8 tap8 tap9 vss rhigh w=2u l=1.39u
xrs9 tap9 tap10 vss rhigh w=2u l=1.39u
xrs10 tap10 tap11 vss rhigh w=2u l=1.39u
xrs11 tap11 tap12 vss rhigh w=2u l=1.39u
xrs12 tap12 tap13 vss rhigh w=2u l=1.39u
xrs13 tap13 tap14 vss rhigh w=2u l=1.39u
xrs14 tap14 tap15 vss rhigh w=2u l=1.39u

* lower string
xrb1 tap15 b1 vss rhigh w=1u l=40u
xrb2 b1 b2 vss rhigh w=1u l=40u
xrb3 b2 b3 vss rhigh w=1u l=40u
xrb4 b3 b4 vss rhigh w=1u l=40u
xrb5 b4 b5 vss rhigh w=1u l=40u
xrb6 b5 vss vss rhigh w=1u l=41.26u ; the other part of the split, see xrfit

* feed-forward cap on the middle tap, cancels the pole of the tap resistance with the amplifier input
xcff vint tap8 cap_cmim w=12u l=12u

* trim pins, buffered so that each pin sees one gate
xi0p n0 vtrim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xi0n n0 vtrim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xb0p p0 n0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xb0n p0 n0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi1p n1 vtrim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xi1n n1 vtrim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xb1p p1 n1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xb1n p1 n1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi2p n2 vtrim2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xi2n n2 vtrim2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xb2p p2 n2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xb2n p2 n2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi3p n3 vtrim3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xi3n n3 vtrim3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xb3p p3 n3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xb3n p3 n3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* switch tree, bit 0 first; taps sit near 1 v, so an nmos alone has about 2 v of drive from vdd
xs0a tap0 n0 l0a vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0b tap1 p0 l0a vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0c tap2 n0 l0b vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0d tap3 p0 l0b vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0e tap4 n0 l0c vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0f tap5 p0 l0c vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0g tap6 n0 l0d vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0h tap7 p0 l0d vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0i tap8 n0 l0e vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0j tap9 p0 l0e vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0k tap10 n0 l0f vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0l tap11 p0 l0f vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0m tap12 n0 l0g vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0n tap13 p0 l0g vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0o tap14 n0 l0h vss sg13_hv_nmos w=1u l=0.5u ng=1
xs0p tap15 p0 l0h vss sg13_hv_nmos w=1u l=0.5u ng=1

xs1a l0a n1 l1a vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1b l0b p1 l1a vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1c l0c n1 l1b vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1d l0d p1 l1b vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1e l0e n1 l1c vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1f l0f p1 l1c vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1g l0g n1 l1d vss sg13_hv_nmos w=1u l=0.5u ng=1
xs1h l0h p1 l1d vss sg13_hv_nmos w=1u l=0.5u ng=1

xs2a l1a n2 l2a vss sg13_hv_nmos w=1u l=0.5u ng=1
xs2b l1b p2 l2a vss sg13_hv_nmos w=1u l=0.5u ng=1
xs2c l1c n2 l2b vss sg13_hv_nmos w=1u l=0.5u ng=1
xs2d l1d p2 l2b vss sg13_hv_nmos w=1u l=0.5u ng=1

xs3a l2a n3 vfb vss sg13_hv_nmos w=1u l=0.5u ng=1
xs3b l2b p3 vfb vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends

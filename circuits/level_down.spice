.subckt level_down vddd vss in out

* two inverters on vddd, the first gate takes the vdd swing
xmp1 mid in vddd vddd sg13_hv_pmos w=2u l=0.4u
xmn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u
xmp2 out mid vddd vddd sg13_hv_pmos w=2u l=0.4u
xmn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u

.ends

.subckt vint_reg vdd vss vx vfb vbn vint en

* input pair
xm1 o1 vx tail vss sg13_hv_nmos w=40u l=4u ng=4 ; weak inversion, area for offset since vint carries 2.3 times it
xm2 d2 vfb tail vss sg13_hv_nmos w=40u l=4u ng=4

* mirror load
xm3 d2 d2 vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xm4 o1 d2 vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* tail, two reference units
xmt1 tail vbn vss vss sg13_hv_nmos w=2u l=4u ng=1
xmt2 tail vbn vss vss sg13_hv_nmos w=2u l=4u ng=1

* pass device
xmp vint o1 vdd vdd sg13_hv_pmos w=24u l=1u ng=4

* miller compensation
xcc o1 cz cap_cmim w=28u l=28u
xrz cz vint vss rppd w=1u l=80u ; nulling zero moved into the left half plane

* power-down park: the pass device's gate to vdd while EN is low, since its amplifier's tail is then off
xmpk o1 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
.ends

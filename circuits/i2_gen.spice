.subckt i2_gen vdd vss i2

* pmos ratio K = 4
xmpa pa gp vdd vdd sg13_hv_pmos w=14.5u l=10u ng=2
xmpb pb gp sb sb sg13_hv_pmos w=58u l=10u ng=8 ; four units of mpa
xr1 vdd r1 vss rsil w=0.5u l=105u b=22
xr2 r1 r2 vss rsil w=0.5u l=105u b=22
xr3 r2 r3 vss rsil w=0.5u l=105u b=22
xr4 r3 sb vss rsil w=0.5u l=105u b=22

* pmos cascodes
xmca gp vbp pa pa sg13_hv_pmos w=14.5u l=2u ng=2
xmcb vbn vbp pb pb sg13_hv_pmos w=58u l=2u ng=8
xrp gp vbp vss rhigh w=0.5u l=22u b=4 ; drop sets vsd of mpa, falls at hot with the cascode vsg

* nmos cascodes
xmna na gn vss vss sg13_hv_nmos w=4u l=10u ng=2
xmnb nb gn vss vss sg13_hv_nmos w=4u l=10u ng=2
xmnca vbp vbn na vss sg13_hv_nmos w=4u l=2u ng=2
xmncb gn vbn nb vss sg13_hv_nmos w=4u l=2u ng=2
xrn vbn gn vss rhigh w=0.5u l=29u b=4 ; drop sets vds of mna and mnb

* start-up
xms1 st vbn vdd vdd sg13_hv_pmos w=0.5u l=100u
xms2 st gn vss vss sg13_hv_nmos w=2u l=1u
xms3 gp st vss vss sg13_hv_nmos w=1u l=1u
xcst st vss cap_cmim w=6u l=6u ; slows the start-up node as in vref
xcgp gp vdd cap_cmim w=10u l=10u ; slows the start-up edge, which otherwise stalls the time step

* output mirror
xmpo po gp vdd vdd sg13_hv_pmos w=14.5u l=10u ng=2
xmco i2 vbp po po sg13_hv_pmos w=14.5u l=2u ng=2

.ends

.subckt i2_gen vdd vss i2 b2 b3 en enb

* pmos ratio K = 4
xmpa pa gp vdd vdd sg13_hv_pmos w=14.5u l=10u ng=2
xmpb pb gp sb sb sg13_hv_pmos w=58u l=10u ng=8 ; four units of mpa
xr1 vdd r1 vss rsil w=0.5u l=105u b=22
xr2 r1 r2 vss rsil w=0.5u l=105u b=22
xr3 r2 r3 vss rsil w=0.5u l=105u b=22
xr4 r3 sb vss rsil w=0.5u l=105u b=22

* pmos cascodes
xmca gp vbp pa pa sg13_hv_pmos w=14.5u l=2u ng=2
xmcb gn vbp pb pb sg13_hv_pmos w=58u l=2u ng=8

* nmos mirror and cascodes
xmnca gp vbn na vss sg13_hv_nmos w=4u l=2u ng=2
xmncb gn vbn nb vss sg13_hv_nmos w=4u l=2u ng=2
xmna na gn vss vss sg13_hv_nmos w=8u l=20u ng=2 ; four times the area at the same W/L, its error reaches I2 twice
xmnb nb gn vss vss sg13_hv_nmos w=8u l=20u ng=2

* cascode bias replicas, each fed with I2/2 from the other rail's mirror
xmrp vbp vbp vdd vdd sg13_hv_pmos w=1u l=4.5u ng=1 ; even split of mpa and mca margins at ff, 125 C
xmrpf vbp gn vss vss sg13_hv_nmos w=4u l=20u ng=1
xmrn vbn vbn vss vss sg13_hv_nmos w=1u l=23.5u ng=1 ; even split of mnb and mncb margins at ff, 125 C
xmrnf vbn gp vdd vdd sg13_hv_pmos w=7.25u l=10u ng=1

* start-up
xms1e n1 enb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; series switch, off while EN is low, when parked vbn would turn xms1 on
xms1 st vbn n1 vdd sg13_hv_pmos w=0.5u l=100u
xms2 st gn vss vss sg13_hv_nmos w=2u l=1u
xms3 gp st vss vss sg13_hv_nmos w=1u l=1u
xms4 vbp st vss vss sg13_hv_nmos w=1u l=1u ; the pmos cascodes need their bias before any current flows
xcst st vss cap_cmim w=6u l=6u ; slows the start-up node as in vref
xcgp gp vdd cap_cmim w=10u l=10u ; slows the start-up edge, which otherwise stalls the time step

* output mirror
xmpo po gp vdd vdd sg13_hv_pmos w=29u l=20u ng=4 ; four times the area of mpa at the same W/L
xmco i2 vbp po po sg13_hv_pmos w=14.5u l=2u ng=2

* copies that feed the core's cascode bias replicas
xmpb2 b2 gp vdd vdd sg13_hv_pmos w=7.25u l=10u ng=1 ; I2/2 into the I2 mirror's replica
xmpb3 b3 gp vdd vdd sg13_hv_pmos w=3.625u l=10u ng=1 ; I2/4, joins I1/4 as the Io mirror's replica feed

* power-down parks, each gate at the rail that turns its devices off while EN is low
xmpkgp gp en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; pmos mirror gate to vdd
xmpkvp vbp en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; pmos cascode gate to vdd
xmpkgn gn enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; nmos mirror gate to vss
xmpkvn vbn enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; nmos cascode gate to vss
* start-up clamp, held while EN is low and released after the parks: its gate falls only once en has risen
* past the inverter's threshold, through a long pull-down
xmcp stc en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xmcn stc en vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ; weak pull-down delays the release
xmstc st stc vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; start-up node to vss
.ends

.subckt vref vdd vss vx vbn en enb

* pmos mirror
xmp1 n1 pg vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xmp2 pg pg vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xmp3a vx pg vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xmp3b vx pg vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xmp4 vbn pg vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xcpg pg vdd cap_cmim w=10u l=10u ; holds vsg on supply steps and slows the start-up edge

* beta multiplier
xmn1 n1 n1 vss vss sg13_hv_nmos w=40u l=4u ng=4 ; moderate inversion at 1 uA, area for the offset that r3b/r3a multiplies
xmn2 c2 n1 nr vss sg13_hv_nmos w=320u l=4u ng=32 ; K = 8
xmc2 pg vx c2 vss sg13_hv_nmos w=8u l=1u ng=1 ; cascode on vx, holds the vds of xmn2 against vdd
xr3a1 nr ra1 vss rppd w=1u l=70u
xr3a2 ra1 ra2 vss rppd w=1u l=70u
xr3a3 ra2 ra3 vss rppd w=1u l=70u
xr3a4 ra3 vss vss rppd w=1u l=70u

* vx leg
xr3b1 vx rb1 vss rppd w=1u l=70u ; same unit as r3a, vr follows the ratio
xr3b2 rb1 rb2 vss rppd w=1u l=70u
xr3b3 rb2 rb3 vss rppd w=1u l=70u
xr3b4 rb3 rb4 vss rppd w=1u l=70u
xr3b5 rb4 rb5 vss rppd w=1u l=70u
xr3b6 rb5 rb6 vss rppd w=1u l=70u
xr3b7 rb6 ns vss rppd w=1u l=70u
xmx vss vss ns ns sg13_hv_pmos w=16u l=4u ng=2 ; own n-well, body on source

* tail bias
xmnb vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1

* start-up
xmwe nw enb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; series switch, off while EN is low, when parked vx would turn xmw on
xmw st vx nw vdd sg13_hv_pmos w=0.5u l=200u ng=1 ; weak pull-up, the only current left once started
xms st vbn vss vss sg13_hv_nmos w=2u l=4u ng=1
xmst pg st vss vss sg13_hv_nmos w=1u l=1u ng=1
xcst st vss cap_cmim w=6u l=6u ; slows the start-up kick, which otherwise stalls the time step

* power-down parks, each gate at the rail that turns its devices off while EN is low
xmpkp pg en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; mirror gate to vdd
xmpkn n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; beta multiplier gate to vss
xmpkb vbn enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; tail bias of vref's legs and of vint_reg to vss
* start-up clamp, held while EN is low and released after the parks: its gate falls only once en has risen
* past the inverter's threshold, through a long pull-down
xmcp stc en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xmcn stc en vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ; weak pull-down delays the release
xmstc st stc vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; start-up node to vss
.ends

.subckt i1_gen vint vss i1 b1 b3

* saturated pair across vint
xm5 g5 g5 vint vint sg13_hv_pmos w=6u l=10u ng=2 ; own well, long L for square law
xm6 vss vss g5 g5 sg13_hv_pmos w=1.5u l=10u ng=1 ; own well, S5 = 4 S6 leaves M8 about X/3

* output copy
xm8 i1 g5 vint vint sg13_hv_pmos w=6u l=10u ng=2

* copies that feed the core's cascode bias replicas
xm8b b1 g5 vint vint sg13_hv_pmos w=3u l=10u ng=1 ; I1/2 into the I1 mirror's replica
xm8c b3 g5 vint vint sg13_hv_pmos w=1.5u l=10u ng=1 ; I1/4, joins I2/4 as the Io mirror's replica feed

.ends

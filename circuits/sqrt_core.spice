.subckt sqrt_core vint vss i1 i2 io b1 b2 b3

* translinear loop
xm1 a a vint vint sg13_hv_pmos w=100u l=4u ng=5 ; own well, weak inversion
xm3 f a c c sg13_hv_pmos w=200u l=2u ng=10 ; S3 = 4 S1 leaves mf about nUT ln 4
xm2 e d c c sg13_hv_pmos w=200u l=2u ng=10
xm4 d d vint vint sg13_hv_pmos w=100u l=4u ng=5

* common source feed
xmf c e vint vint sg13_hv_pmos w=20u l=2u ng=2 ; runs in triode
xcc vint e cap_cmim w=40u l=40u ; dominant pole on the m2 drain

* cascode bias replicas, fed from i1_gen and i2_gen at half each mirror's current
xmb1 b1 b1 vss vss sg13_hv_nmos w=1u l=23.5u ng=1 ; even split of sink and cascode margins at ff, 125 C
xmb2 b2 b2 vss vss sg13_hv_nmos w=1u l=23.5u ng=1
xmb3 b3 b3 vss vss sg13_hv_nmos w=1u l=23.5u ng=1 ; fed with (I1 + I2)/4, near Io/2

* i1 input mirror
xmc1i i1 b1 s1i vss sg13_hv_nmos w=4u l=2u ng=2
xms1i s1i i1 vss vss sg13_hv_nmos w=8u l=20u ng=2 ; four times the area at the same W/L halves the ratio sigma
xms1o s1o i1 vss vss sg13_hv_nmos w=8u l=20u ng=2
xmc1o a b1 s1o vss sg13_hv_nmos w=4u l=2u ng=2

* i2 input mirror
xmc2i i2 b2 s2i vss sg13_hv_nmos w=4u l=2u ng=2
xms2i s2i i2 vss vss sg13_hv_nmos w=8u l=20u ng=2
xms2o s2o i2 vss vss sg13_hv_nmos w=8u l=20u ng=2
xmc2o e b2 s2o vss sg13_hv_nmos w=4u l=2u ng=2

* io mirror
xmc3i f b3 s3i vss sg13_hv_nmos w=4u l=2u ng=2
xms3i s3i f vss vss sg13_hv_nmos w=8u l=20u ng=2
xms4 s4 f vss vss sg13_hv_nmos w=8u l=20u ng=2
xmc4 d b3 s4 vss sg13_hv_nmos w=4u l=2u ng=2
xmso so f vss vss sg13_hv_nmos w=8u l=20u ng=2
xmco io b3 so vss sg13_hv_nmos w=4u l=2u ng=2

.ends

.subckt sqrt_core vint vss i1 i2 io

* translinear loop
xm1 a a vint vint sg13_hv_pmos w=100u l=4u ng=5 ; own well, weak inversion
xm3 f a c c sg13_hv_pmos w=200u l=2u ng=10 ; S3 = 4 S1 leaves mf about nUT ln 4
xm2 e d c c sg13_hv_pmos w=200u l=2u ng=10
xm4 d d vint vint sg13_hv_pmos w=100u l=4u ng=5

* common source feed
xmf c e vint vint sg13_hv_pmos w=20u l=2u ng=2 ; runs in triode
xcc vint e cap_cmim w=40u l=40u ; dominant pole on the m2 drain

* i1 input mirror
xrc1 i1 g1 vss rhigh w=0.5u l=30u b=4 ; falling R at hot keeps the input cascode saturated
xmc1i g1 i1 s1i vss sg13_hv_nmos w=4u l=2u ng=2
xms1i s1i g1 vss vss sg13_hv_nmos w=4u l=10u ng=2
xms1o s1o g1 vss vss sg13_hv_nmos w=4u l=10u ng=2
xmc1o a i1 s1o vss sg13_hv_nmos w=4u l=2u ng=2

* i2 input mirror
xrc2 i2 g2 vss rhigh w=0.5u l=30u b=4
xmc2i g2 i2 s2i vss sg13_hv_nmos w=4u l=2u ng=2
xms2i s2i g2 vss vss sg13_hv_nmos w=4u l=10u ng=2
xms2o s2o g2 vss vss sg13_hv_nmos w=4u l=10u ng=2
xmc2o e i2 s2o vss sg13_hv_nmos w=4u l=2u ng=2

* io mirror
xrc3 f g3 vss rhigh w=0.5u l=30u b=4
xmc3i g3 f s3i vss sg13_hv_nmos w=4u l=2u ng=2
xms3i s3i g3 vss vss sg13_hv_nmos w=4u l=10u ng=2
xms4 s4 g3 vss vss sg13_hv_nmos w=4u l=10u ng=2
xmc4 d f s4 vss sg13_hv_nmos w=4u l=2u ng=2
xmso so g3 vss vss sg13_hv_nmos w=4u l=10u ng=2
xmco io f so vss sg13_hv_nmos w=4u l=2u ng=2

.ends

* replicas of the square-root core's devices, each biased from the node voltages of the core's labelled nets, so
* their operating points are the core's own. The extracted core renumbers its devices, so no bench reads them by name.
* the including deck names the core xcore and its port nets vint, i1, i2 and io

* labelled nets
ep_a p_a 0 xcore.a 0 1
ep_c p_c 0 xcore.c 0 1
ep_d p_d 0 xcore.d 0 1
ep_e p_e 0 xcore.e 0 1
ep_f p_f 0 xcore.f 0 1
ep_s1i p_s1i 0 xcore.s1i 0 1
ep_s1o p_s1o 0 xcore.s1o 0 1
ep_s2i p_s2i 0 xcore.s2i 0 1
ep_s2o p_s2o 0 xcore.s2o 0 1
ep_s3i p_s3i 0 xcore.s3i 0 1
ep_s4 p_s4 0 xcore.s4 0 1
ep_so p_so 0 xcore.so 0 1
ep_vint p_vint 0 vint 0 1
ep_i1 p_i1 0 i1 0 1
ep_i2 p_i2 0 i2 0 1
ep_io p_io 0 io 0 1
ep_b1 p_b1 0 b1 0 1
ep_b2 p_b2 0 b2 0 1
ep_b3 p_b3 0 b3 0 1

* translinear pair m1 and m2
xpm1 p_a p_a p_vint p_vint sg13_hv_pmos w=100u l=4u ng=5
xpm2 p_e p_d p_c p_c sg13_hv_pmos w=200u l=2u ng=10

* i1 mirror
xpmc1i p_i1 p_b1 p_s1i 0 sg13_hv_nmos w=4u l=2u ng=2
xpms1i p_s1i p_i1 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpms1o p_s1o p_i1 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpmc1o p_a p_b1 p_s1o 0 sg13_hv_nmos w=4u l=2u ng=2

* i2 mirror
xpmc2i p_i2 p_b2 p_s2i 0 sg13_hv_nmos w=4u l=2u ng=2
xpms2i p_s2i p_i2 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpms2o p_s2o p_i2 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpmc2o p_e p_b2 p_s2o 0 sg13_hv_nmos w=4u l=2u ng=2

* io mirror
xpmc3i p_f p_b3 p_s3i 0 sg13_hv_nmos w=4u l=2u ng=2
xpms3i p_s3i p_f 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpms4 p_s4 p_f 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpmc4 p_d p_b3 p_s4 0 sg13_hv_nmos w=4u l=2u ng=2
xpmso p_so p_f 0 0 sg13_hv_nmos w=8u l=20u ng=2
xpmco p_io p_b3 p_so 0 sg13_hv_nmos w=4u l=2u ng=2

* stand-in extracted netlist with known parallel transistors, not a circuit of the ip: two units of a mirror in
* both source and drain orders, a third unit of another length, a dummy with all four terminals on vdd, and a
* capacitor that must stay
.subckt blk vdd vss a b
X0 a b vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X1 vdd b a vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X2 a b vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=5u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=3.2n ps=8m w=1u l=10u pre_layout=0
X4 b b vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u ng=2 pre_layout=0
C0 a vss 1.5f
.ends blk

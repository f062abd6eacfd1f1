.subckt out_dac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en
* one unit is inom/124, the input diode is 12 units
* input diode with cascode
xpin nin io vdd vdd sg13_hv_pmos w=12u l=10u ng=12 ; 12 units, long l for matching at 81 na a unit
xcin io vcp nin vdd sg13_hv_pmos w=24u l=1u ng=12
* cascode bias
xpb1 nb io vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ; two units, 160 na
xnb1 nb nb vss vss sg13_hv_nmos w=2u l=10u ng=1
xnb2 vcp nb vss vss sg13_hv_nmos w=2u l=10u ng=1
xpcb vcp vcp vdd vdd sg13_hv_pmos w=1u l=30u ng=1 ; about 0.35 v above a unit's vsg, so the units keep 0.2 v vds

* base, 92 units
xpbase sbase io vdd vdd sg13_hv_pmos w=92u l=10u ng=92
xcbase out vcp sbase vdd sg13_hv_pmos w=184u l=1u ng=92

* half-step cell, one unit, out only after calibration
xphalf shalf io vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xchalf dhalf vcp shalf vdd sg13_hv_pmos w=2u l=1u ng=1
xshon out cal dhalf vdd sg13_hv_pmos w=2u l=0.5u ng=1
xshoff vss calb dhalf vdd sg13_hv_pmos w=2u l=0.5u ng=1

* binary bits, 2 to 32 units
xp0 s0 io vdd vdd sg13_hv_pmos w=2u l=10u ng=2
xc0 d0 vcp s0 vdd sg13_hv_pmos w=4u l=1u ng=2
xs0on out c0b d0 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs0off vss c0 d0 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xp1 s1 io vdd vdd sg13_hv_pmos w=4u l=10u ng=4
xc1 d1 vcp s1 vdd sg13_hv_pmos w=8u l=1u ng=4
xs1on out c1b d1 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs1off vss c1 d1 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xp2 s2 io vdd vdd sg13_hv_pmos w=8u l=10u ng=8
xc2 d2 vcp s2 vdd sg13_hv_pmos w=16u l=1u ng=8
xs2on out c2b d2 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xs2off vss c2 d2 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xp3 s3 io vdd vdd sg13_hv_pmos w=16u l=10u ng=16
xc3 d3 vcp s3 vdd sg13_hv_pmos w=32u l=1u ng=16
xs3on out c3b d3 vdd sg13_hv_pmos w=4u l=0.5u ng=2
xs3off vss c3 d3 vdd sg13_hv_pmos w=4u l=0.5u ng=2
xp4 s4 io vdd vdd sg13_hv_pmos w=32u l=10u ng=32
xc4 d4 vcp s4 vdd sg13_hv_pmos w=64u l=1u ng=32
xs4on out c4b d4 vdd sg13_hv_pmos w=4u l=0.5u ng=2
xs4off vss c4 d4 vdd sg13_hv_pmos w=4u l=0.5u ng=2

* output steering, rcal while cal is high
xsrcal rcal calb out vdd sg13_hv_pmos w=8u l=0.5u ng=2
xsiout iout cal out vdd sg13_hv_pmos w=8u l=0.5u ng=2

* power-down park: the units' gate to vdd while EN is low, so iout sources nothing
xpoff io en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
.ends

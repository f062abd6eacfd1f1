.subckt level_up vddd vdd vss in out outb

* input inverter on vddd
xmpi inb in vddd vddd sg13_hv_pmos w=2u l=0.4u
xmni inb in vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled shifter
xmn1 sa in vss vss sg13_hv_nmos w=2u l=0.45u ; sinks 5x the pmos current at ss, -40 C, 1.08 V in, 3.6 V, and still switches at a quarter of this width
xmn2 sb inb vss vss sg13_hv_nmos w=2u l=0.45u
xmp1 sa sb vdd vdd sg13_hv_pmos w=0.3u l=3u ; long L keeps the pull-up weaker than the 0.3 V overdrive pull-down
xmp2 sb sa vdd vdd sg13_hv_pmos w=0.3u l=3u

* output inverters on vdd
xmpo out sa vdd vdd sg13_hv_pmos w=2u l=0.4u
xmno out sa vss vss sg13_hv_nmos w=1u l=0.45u
xmpb outb sb vdd vdd sg13_hv_pmos w=2u l=0.4u
xmnb outb sb vss vss sg13_hv_nmos w=1u l=0.45u

.ends

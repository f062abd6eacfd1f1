* stand-in extracted netlist with two resistor bodies that only capacitors reach, not a circuit of the ip: body
* b1 couples most to the head h1 apart from the substrate vss, body b2 to h2, and the two bodies to each other
.subckt blk vdd vss h1 h2 h3
X0 h1 h2 vss rsil l=0.105m w=0.5u
X1 h2 h3 vss rsil l=0.105m w=0.5u
X2 h3 h1 vdd vdd sg13_hv_pmos w=1u l=1u
C0 b1 vss 7.5f
C1 b1 h1 0.03f
C2 b1 h3 0.02f
C3 b1 b2 4.4f
C4 b2 vss 7.5f
C5 b2 h2 0.04f
C6 h1 h2 0.01f
Rfloat0 b1 0 1e15
Rfloat1 b2 0 1e15
.ends blk

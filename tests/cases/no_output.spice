* out_dac stand-in that gives no output current
.subckt out_dac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en
rio vdd io 100k
rleak iout vss 1g
.ends

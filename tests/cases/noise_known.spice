* out_dac stand-in: 10 uA from an ideal source and a 100 Mohm resistor, 0.012870 pA/rtHz of thermal noise at 27 C
.subckt out_dac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en
rio vdd io 100k
iout vdd iout dc 10u
rnoise vdd iout 100meg
.ends

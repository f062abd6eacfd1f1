* stand-in for the trim measurement, not a circuit of the ip: an exact output law of 10 uA (0.75 + code/62)
* with cal low, so every step is 1.6129% and the span is -25% and +25%
.subckt out_dac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en
bcode code vss v = 16*(v(c4) > 1.5) + 8*(v(c3) > 1.5) + 4*(v(c2) > 1.5) + 2*(v(c1) > 1.5) + (v(c0) > 1.5)
biout vdd iout i = (v(cal) < 1.5) * 10u * (0.75 + v(code) / 62)
rio io vdd 1meg
.ends

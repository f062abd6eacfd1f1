* stand-in for the trim measurement, not a circuit of the ip: bits 0 and 1 swapped, so steps alternate between
* +3.2% and -1.6%, which the step row must catch
.subckt out_dac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en
bcode code vss v = 16*(v(c4) > 1.5) + 8*(v(c3) > 1.5) + 4*(v(c2) > 1.5) + (v(c1) > 1.5) + 2*(v(c0) > 1.5)
biout vdd iout i = (v(cal) < 1.5) * 10u * (0.75 + v(code) / 62)
rio io vdd 1meg
.ends

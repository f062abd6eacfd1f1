* out_dac stand-in: 10 uA at 3.3 V of which 1 uA per volt of supply, so 20 dB of rejection at every frequency
.subckt out_dac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en
rio vdd io 100k
iout vdd iout dc 6.7u
gsupply vdd iout vdd vss 1u
.ends

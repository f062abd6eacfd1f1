.subckt comparator vdd vss inp inn en enb clk out

* bias reference, about 2.5 uA from vdd - vsg over rhigh
xmpb pb pb vdd vdd sg13_hv_pmos w=2u l=4u
xmnsw pb en rtop vss sg13_hv_nmos w=1u l=0.45u
xrb rtop vss vss rhigh w=0.5u l=20u b=9
xmpoff pb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u

* preamplifier, two pmos stages on rhigh loads that track the bias resistor,
* so every output sits near 0.7 V at every corner
xmpt1 tail1 pb vdd vdd sg13_hv_pmos w=8u l=4u ng=4
xmp1 dn inp tail1 tail1 sg13_hv_pmos w=40u l=2u ng=8 ; 80 um2 for 0.6 mV pair offset, weak inversion at 5 uA
xmp2 dp inn tail1 tail1 sg13_hv_pmos w=40u l=2u ng=8
xrn dn vss vss rhigh w=2u l=200u ; 400 um2 for 0.5 % match
xrp dp vss vss rhigh w=2u l=200u
xmpt2 tail2 pb vdd vdd sg13_hv_pmos w=4u l=4u ng=2
xmp3 qp dn tail2 tail2 sg13_hv_pmos w=20u l=2u ng=4
xmp4 qn dp tail2 tail2 sg13_hv_pmos w=20u l=2u ng=4
xrqp qp vss vss rhigh w=1u l=200u
xrqn qn vss vss rhigh w=1u l=200u

* parked levels while disabled
xmnoff1 dn enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmnoff2 dp enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* clock inverter
xmpc clkb clk vdd vdd sg13_hv_pmos w=2u l=0.4u
xmnc clkb clk vss vss sg13_hv_nmos w=1u l=0.45u

* clocked latch, pmos inputs, reset low while clk is low
xmt latch_tail clkb vdd vdd sg13_hv_pmos w=8u l=0.4u
xmi1 xa qn latch_tail vdd sg13_hv_pmos w=16u l=1u ng=4 ; high overdrive, its beta mismatch needs both preamplifier stages in front
xmi2 xb qp latch_tail vdd sg13_hv_pmos w=16u l=1u ng=4
xmc1 up down xa vdd sg13_hv_pmos w=4u l=2u
xmc2 down up xb vdd sg13_hv_pmos w=4u l=2u
xmc3 up down vss vss sg13_hv_nmos w=4u l=2u
xmc4 down up vss vss sg13_hv_nmos w=4u l=2u
xmr1 up clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmr2 down clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmr3 xa clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmr4 xb clkb vss vss sg13_hv_nmos w=1u l=0.45u

* output sr latch behind inverters, which give the latch nodes a load
* that does not depend on the stored state. Their threshold sits near 2 V,
* so the common rise of both latch nodes before regeneration sets neither side
xmpu up_n up vdd vdd sg13_hv_pmos w=2u l=0.4u
xmnu up_n up vss vss sg13_hv_nmos w=0.5u l=2u
xmpd down_n down vdd vdd sg13_hv_pmos w=2u l=0.4u
xmnd down_n down vss vss sg13_hv_nmos w=0.5u l=2u
xmpq1 out up_n vdd vdd sg13_hv_pmos w=1u l=0.4u
xmpq2 out outb vdd vdd sg13_hv_pmos w=1u l=0.4u
xmnq1 out up_n nq1 vss sg13_hv_nmos w=1u l=0.45u
xmnq2 nq1 outb vss vss sg13_hv_nmos w=1u l=0.45u
xmpq3 outb down_n vdd vdd sg13_hv_pmos w=1u l=0.4u
xmpq4 outb out vdd vdd sg13_hv_pmos w=1u l=0.4u
xmnq3 outb down_n nq2 vss sg13_hv_nmos w=1u l=0.45u
xmnq4 nq2 out vss vss sg13_hv_nmos w=1u l=0.45u

.ends

* analog chain after calibration with its pins held static: vtrim and the dac code from parameters, cal low so
* the output goes to iout with the half-step cell on, the comparator disabled on rcal and vrefcal
* the including deck supplies vdd and vddd, and the parameters vtrim and code

* static pins, vdd level through 1 kohm
ehigh high 0 vdd 0 1
vlow low 0 0
et3 nt3 0 vdd 0 {floor(vtrim/8)-2*floor(vtrim/16)}
et2 nt2 0 vdd 0 {floor(vtrim/4)-2*floor(vtrim/8)}
et1 nt1 0 vdd 0 {floor(vtrim/2)-2*floor(vtrim/4)}
et0 nt0 0 vdd 0 {vtrim-2*floor(vtrim/2)}
rt3 nt3 vtrim3 1k
rt2 nt2 vtrim2 1k
rt1 nt1 vtrim1 1k
rt0 nt0 vtrim0 1k
ec4 nc4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
ec3 nc3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ec2 nc2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ec1 nc1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ec0 nc0 0 vdd 0 {code-2*floor(code/2)}
ec4b nc4b 0 vdd 0 {1-floor(code/16)+2*floor(code/32)}
ec3b nc3b 0 vdd 0 {1-floor(code/8)+2*floor(code/16)}
ec2b nc2b 0 vdd 0 {1-floor(code/4)+2*floor(code/8)}
ec1b nc1b 0 vdd 0 {1-floor(code/2)+2*floor(code/4)}
ec0b nc0b 0 vdd 0 {1-code+2*floor(code/2)}
rc4 nc4 c4 1k
rc3 nc3 c3 1k
rc2 nc2 c2 1k
rc1 nc1 c1 1k
rc0 nc0 c0 1k
rc4b nc4b c4b 1k
rc3b nc3b c3b 1k
rc2b nc2b c2b 1k
rc1b nc1b c1b 1k
rc0b nc0b c0b 1k
rcal1 low cal 1k
rcal2 high calb 1k
ren low cmp_en 1k
renb high cmp_enb 1k
rclk low cmp_clk 1k

* vint generator
xvref vdd 0 vx vbn vdd 0 vref
xreg vdd 0 vx vfb vbn vint vdd vint_reg
xdiv vint 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* square-root core and output dac
xi1 vint 0 i1 b1 b3 i1_gen
xi2 vdd 0 i2 b2 b3 vdd 0 i2_gen
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core
xdac vdd 0 io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout vdd out_dac

* comparator off, with the level shifter behind it on vddd
vdig vddd 0 {vddd}
xcmp vdd 0 rcal vrefcal cmp_en cmp_enb cmp_clk cmp_hv comparator
xdown vddd 0 cmp_hv cmp_out level_down

* wire loads as in the top netlist
xwvx vx 0 cparasitic c=20f
xwvfb vfb 0 cparasitic c=20f
xwvint vint 0 cparasitic c=100f
xwi1 i1 0 cparasitic c=30f
xwi2 i2 0 cparasitic c=50f
xwio io 0 cparasitic c=50f
xwb1 b1 0 cparasitic c=30f
xwb2 b2 0 cparasitic c=50f
xwb3 b3 0 cparasitic c=50f
xwrcal rcal 0 cparasitic c=200f
xwiout iout 0 cparasitic c=200f
xwref vrefcal 0 cparasitic c=50f
xwvtrim3 vtrim3 0 cparasitic c=50f
xwvtrim2 vtrim2 0 cparasitic c=50f
xwvtrim1 vtrim1 0 cparasitic c=50f
xwvtrim0 vtrim0 0 cparasitic c=50f
xwc4 c4 0 cparasitic c=15f
xwc3 c3 0 cparasitic c=15f
xwc2 c2 0 cparasitic c=15f
xwc1 c1 0 cparasitic c=15f
xwc0 c0 0 cparasitic c=15f
xwc4b c4b 0 cparasitic c=15f
xwc3b c3b 0 cparasitic c=15f
xwc2b c2b 0 cparasitic c=15f
xwc1b c1b 0 cparasitic c=15f
xwc0b c0b 0 cparasitic c=15f
xwcal cal 0 cparasitic c=15f
xwcalb calb 0 cparasitic c=15f
xwcmp_en cmp_en 0 cparasitic c=15f
xwcmp_enb cmp_enb 0 cparasitic c=15f
xwcmp_clk cmp_clk 0 cparasitic c=15f
xwcmp_hv cmp_hv 0 cparasitic c=15f
xwcmp_out cmp_out 0 cparasitic c=10f

* board: calibration reference, external rcal, the distribution's diode on iout
vref nref 0 1.0
rref nref vrefcal 1k
rext rcal 0 100k
cext rcal 0 10p
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

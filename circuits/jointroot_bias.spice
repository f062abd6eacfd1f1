.subckt jointroot_bias vdd vss vddd iout rcal vrefcal vtrim3 vtrim2 vtrim1 vtrim0 clk por_n en ovr ovr_code4 ovr_code3 ovr_code2 ovr_code1 ovr_code0 code4 code3 code2 code1 code0 done

* vint generator
xvref vdd vss vx vbn en_hv en_hvb vref
xreg vdd vss vx vfb vbn vint en_hv vint_reg
xdiv vint vss vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider

* square-root core
xi1 vint vss i1 b1 b3 i1_gen
xi2 vdd vss i2 b2 b3 en_hv en_hvb i2_gen
xcore vint vss i1 i2 io b1 b2 b3 sqrt_core

* output and calibration
xdac vdd vss io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout en_hv out_dac
xcmp vdd vss rcal vrefcal cmp_en cmp_enb cmp_clk cmp_hv comparator

* sequencer pins through kit cells on vddd
* por_n enters through an inverter, so the rise of vddd at power-up reaches the sequencer as a reset event
xbuf_clk clk_buf clk vddd vss sg13g2_buf_1
xinv_por por_buf por_n vddd vss sg13g2_inv_1
xbuf_pd en_buf en vddd vss sg13g2_buf_1
xbuf_ovr ovr_buf ovr vddd vss sg13g2_buf_1
xbuf_oc4 ovr_code4_buf ovr_code4 vddd vss sg13g2_buf_1
xbuf_oc3 ovr_code3_buf ovr_code3 vddd vss sg13g2_buf_1
xbuf_oc2 ovr_code2_buf ovr_code2 vddd vss sg13g2_buf_1
xbuf_oc1 ovr_code1_buf ovr_code1 vddd vss sg13g2_buf_1
xbuf_oc0 ovr_code0_buf ovr_code0 vddd vss sg13g2_buf_1

* comparator decision back to vddd
xdown vddd vss cmp_hv cmp_out level_down

* sequencer in icarus, ports in declared order and each vector msb first
aseq_in [clk_buf por_buf en_buf ovr_buf ovr_code4_buf ovr_code3_buf ovr_code2_buf ovr_code1_buf ovr_code0_buf cmp_out]
+ [seq_clk seq_por seq_en seq_ovr seq_oc4 seq_oc3 seq_oc2 seq_oc1 seq_oc0 seq_cmp] seq_adc
aseq [seq_clk seq_por seq_en seq_ovr seq_oc4 seq_oc3 seq_oc2 seq_oc1 seq_oc0 seq_cmp]
+ [seq_c4 seq_c3 seq_c2 seq_c1 seq_c0 seq_done seq_cmp_en seq_cmp_clk seq_cal] seq_logic
aseq_out [seq_c4 seq_c3 seq_c2 seq_c1 seq_c0 seq_done seq_cmp_en seq_cmp_clk seq_cal]
+ [code4_raw code3_raw code2_raw code1_raw code0_raw done_raw cmp_en_raw cmp_clk_raw cal_raw] seq_dac
.model seq_adc adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=1n fall_delay=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_sequencer.vvp"]
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=2n t_fall=2n)

* sequencer outputs through kit buffers on vddd
xbuf_c4 code4 code4_raw vddd vss sg13g2_buf_1
xbuf_c3 code3 code3_raw vddd vss sg13g2_buf_1
xbuf_c2 code2 code2_raw vddd vss sg13g2_buf_1
xbuf_c1 code1 code1_raw vddd vss sg13g2_buf_1
xbuf_c0 code0 code0_raw vddd vss sg13g2_buf_1
xbuf_done done done_raw vddd vss sg13g2_buf_1
xbuf_en cmp_en_lv cmp_en_raw vddd vss sg13g2_buf_1
xbuf_strobe cmp_clk_lv cmp_clk_raw vddd vss sg13g2_buf_1
xbuf_cal cal_lv cal_raw vddd vss sg13g2_buf_1

* internal controls to the vdd domain
xup_c4 vddd vdd vss code4 c4 c4b level_up
xup_c3 vddd vdd vss code3 c3 c3b level_up
xup_c2 vddd vdd vss code2 c2 c2b level_up
xup_c1 vddd vdd vss code1 c1 c1b level_up
xup_c0 vddd vdd vss code0 c0 c0b level_up
xup_en vddd vdd vss cmp_en_lv cmp_en cmp_enb level_up
xup_strobe vddd vdd vss cmp_clk_lv cmp_clk cmp_clkb level_up
xup_cal vddd vdd vss cal_lv cal calb level_up

* enable to the vdd domain straight from its pin, so the parks hold with the clock stopped
xup_pd vddd vdd vss en_buf en_hv en_hvb level_up

* estimated wire loads
xwvx vx vss cparasitic c=20f
xwvfb vfb vss cparasitic c=20f
xwvint vint vss cparasitic c=100f
xwi1 i1 vss cparasitic c=30f
xwi2 i2 vss cparasitic c=50f
xwio io vss cparasitic c=50f
xwb1 b1 vss cparasitic c=30f
xwb2 b2 vss cparasitic c=50f
xwb3 b3 vss cparasitic c=50f
xwrcal rcal vss cparasitic c=200f
xwiout iout vss cparasitic c=200f
xwref vrefcal vss cparasitic c=50f
* pin wiring
xwvtrim3 vtrim3 vss cparasitic c=50f
xwvtrim2 vtrim2 vss cparasitic c=50f
xwvtrim1 vtrim1 vss cparasitic c=50f
xwvtrim0 vtrim0 vss cparasitic c=50f
xwclk clk vss cparasitic c=50f
xwpor_n por_n vss cparasitic c=50f
xwen en vss cparasitic c=50f
xwovr ovr vss cparasitic c=50f
xwovr_code4 ovr_code4 vss cparasitic c=50f
xwovr_code3 ovr_code3 vss cparasitic c=50f
xwovr_code2 ovr_code2 vss cparasitic c=50f
xwovr_code1 ovr_code1 vss cparasitic c=50f
xwovr_code0 ovr_code0 vss cparasitic c=50f

* control wiring, about 100 um each
xwc4 c4 vss cparasitic c=15f
xwc3 c3 vss cparasitic c=15f
xwc2 c2 vss cparasitic c=15f
xwc1 c1 vss cparasitic c=15f
xwc0 c0 vss cparasitic c=15f
xwc4b c4b vss cparasitic c=15f
xwc3b c3b vss cparasitic c=15f
xwc2b c2b vss cparasitic c=15f
xwc1b c1b vss cparasitic c=15f
xwc0b c0b vss cparasitic c=15f
xwcal cal vss cparasitic c=15f
xwcalb calb vss cparasitic c=15f
xwcmp_en cmp_en vss cparasitic c=15f
xwcmp_enb cmp_enb vss cparasitic c=15f
xwcmp_clk cmp_clk vss cparasitic c=15f
xwcmp_clkb cmp_clkb vss cparasitic c=15f
xwcmp_hv cmp_hv vss cparasitic c=15f
xwcode4 code4 vss cparasitic c=10f
xwcode3 code3 vss cparasitic c=10f
xwcode2 code2 vss cparasitic c=10f
xwcode1 code1 vss cparasitic c=10f
xwcode0 code0 vss cparasitic c=10f
xwdone done vss cparasitic c=10f
xwcmp_en_lv cmp_en_lv vss cparasitic c=10f
xwcmp_clk_lv cmp_clk_lv vss cparasitic c=10f
xwcal_lv cal_lv vss cparasitic c=10f
xwen_hv en_hv vss cparasitic c=30f
xwen_hvb en_hvb vss cparasitic c=30f
xwen_buf en_buf vss cparasitic c=10f
xwcmp_out cmp_out vss cparasitic c=10f
.ends

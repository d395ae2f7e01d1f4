* SAR logic through d_cosim with stdcell input and output buffers

.subckt sar_logic_io CLK SAMPLE RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DONE CMPO TRACK TRACKN
+ SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+ SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+ CLKC MODE TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 TW8 VDDD VSS

* input buffers
* Every pin enters through a real gate, so the bridges only ever see rail-to-rail edges.
xbuf_clk clk_b CLK VDDD VSS sg13g2_buf_1
xbuf_sample sample_b SAMPLE VDDD VSS sg13g2_buf_1
xbuf_rst rst_b RST_N VDDD VSS sg13g2_buf_1
xbuf_trim0 trim0_b TRIM0 VDDD VSS sg13g2_buf_1
xbuf_trim1 trim1_b TRIM1 VDDD VSS sg13g2_buf_1
xbuf_trim2 trim2_b TRIM2 VDDD VSS sg13g2_buf_1
xbuf_trim3 trim3_b TRIM3 VDDD VSS sg13g2_buf_1
xbuf_trim4 trim4_b TRIM4 VDDD VSS sg13g2_buf_1
xbuf_cmp cmp_b CMP VDDD VSS sg13g2_buf_1

* analog to digital
* One threshold at mid-supply with no undefined band, because an x on clk
* would give Icarus a second rising edge.
aadc [clk_b sample_b rst_b trim4_b trim3_b trim2_b trim1_b trim0_b cmp_b]
+ [clk_d sample_d rst_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic
* Port order is the module's: inputs, then outputs, each bus from its MSB.
* The bridges and d_cosim default to 1 ns delays, so all are set to 1 ps.
alogic [clk_d sample_d rst_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_d]
+ [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d cmpo_d track_d trackn_d
+ swp10_d swp9_d swp8_d swp7_d swp6_d swp5_d swp4_d swp3_d swp2_d swp1_d
+ swn10_d swn9_d swn8_d swn7_d swn6_d swn5_d swn4_d swn3_d swn2_d swn1_d
+ clkc_d mode_d tw8_d tw7_d tw6_d tw5_d tw4_d tw3_d tw2_d tw1_d tw0_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"] delay=1p

* digital to analog
adac [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d cmpo_d track_d trackn_d
+ swp10_d swp9_d swp8_d swp7_d swp6_d swp5_d swp4_d swp3_d swp2_d swp1_d
+ swn10_d swn9_d swn8_d swn7_d swn6_d swn5_d swn4_d swn3_d swn2_d swn1_d
+ clkc_d mode_d tw8_d tw7_d tw6_d tw5_d tw4_d tw3_d tw2_d tw1_d tw0_d]
+ [d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a done_a cmpo_a track_a trackn_a
+ swp10_a swp9_a swp8_a swp7_a swp6_a swp5_a swp4_a swp3_a swp2_a swp1_a
+ swn10_a swn9_a swn8_a swn7_a swn6_a swn5_a swn4_a swn3_a swn2_a swn1_a
+ clkc_a mode_a tw8_a tw7_a tw6_a tw5_a tw4_a tw3_a tw2_a tw1_a tw0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* macro output pins, about 10 fF each
xbuf_d0 D0 d0_a VDDD VSS sg13g2_buf_2
xbuf_d1 D1 d1_a VDDD VSS sg13g2_buf_2
xbuf_d2 D2 d2_a VDDD VSS sg13g2_buf_2
xbuf_d3 D3 d3_a VDDD VSS sg13g2_buf_2
xbuf_d4 D4 d4_a VDDD VSS sg13g2_buf_2
xbuf_d5 D5 d5_a VDDD VSS sg13g2_buf_2
xbuf_d6 D6 d6_a VDDD VSS sg13g2_buf_2
xbuf_d7 D7 d7_a VDDD VSS sg13g2_buf_2
xbuf_d8 D8 d8_a VDDD VSS sg13g2_buf_2
xbuf_d9 D9 d9_a VDDD VSS sg13g2_buf_2
xbuf_done DONE done_a VDDD VSS sg13g2_buf_2
xbuf_cmpo CMPO cmpo_a VDDD VSS sg13g2_buf_2

* sampling gates, tens of fF each
* Both phases use the same cell so the two edges stay aligned.
xbuf_track TRACK track_a VDDD VSS sg13g2_buf_4
xbuf_trackn TRACKN trackn_a VDDD VSS sg13g2_buf_4

* bottom-plate driver inputs, largest at k = 1
xbuf_swp1 SWP1 swp1_a VDDD VSS sg13g2_buf_4
xbuf_swn1 SWN1 swn1_a VDDD VSS sg13g2_buf_4
xbuf_swp2 SWP2 swp2_a VDDD VSS sg13g2_buf_2
xbuf_swn2 SWN2 swn2_a VDDD VSS sg13g2_buf_2
xbuf_swp3 SWP3 swp3_a VDDD VSS sg13g2_buf_2
xbuf_swn3 SWN3 swn3_a VDDD VSS sg13g2_buf_2
xbuf_swp4 SWP4 swp4_a VDDD VSS sg13g2_buf_1
xbuf_swn4 SWN4 swn4_a VDDD VSS sg13g2_buf_1
xbuf_swp5 SWP5 swp5_a VDDD VSS sg13g2_buf_1
xbuf_swn5 SWN5 swn5_a VDDD VSS sg13g2_buf_1
xbuf_swp6 SWP6 swp6_a VDDD VSS sg13g2_buf_1
xbuf_swn6 SWN6 swn6_a VDDD VSS sg13g2_buf_1
xbuf_swp7 SWP7 swp7_a VDDD VSS sg13g2_buf_1
xbuf_swn7 SWN7 swn7_a VDDD VSS sg13g2_buf_1
xbuf_swp8 SWP8 swp8_a VDDD VSS sg13g2_buf_1
xbuf_swn8 SWN8 swn8_a VDDD VSS sg13g2_buf_1
xbuf_swp9 SWP9 swp9_a VDDD VSS sg13g2_buf_1
xbuf_swn9 SWN9 swn9_a VDDD VSS sg13g2_buf_1
xbuf_swp10 SWP10 swp10_a VDDD VSS sg13g2_buf_1
xbuf_swn10 SWN10 swn10_a VDDD VSS sg13g2_buf_1

* comparator clock, tens of fF
xbuf_clkc CLKC clkc_a VDDD VSS sg13g2_buf_4

* mode switch gates, light load
* MODE and CLKC leave the logic at the same instant. The delay cell makes MODE
* move only after the comparator clock has fallen into reset.
xbuf_mode MODE mode_a VDDD VSS sg13g2_dlygate4sd3_1

* trim array word, light loads
xbuf_tw0 TW0 tw0_a VDDD VSS sg13g2_buf_1
xbuf_tw1 TW1 tw1_a VDDD VSS sg13g2_buf_1
xbuf_tw2 TW2 tw2_a VDDD VSS sg13g2_buf_1
xbuf_tw3 TW3 tw3_a VDDD VSS sg13g2_buf_1
xbuf_tw4 TW4 tw4_a VDDD VSS sg13g2_buf_1
xbuf_tw5 TW5 tw5_a VDDD VSS sg13g2_buf_1
xbuf_tw6 TW6 tw6_a VDDD VSS sg13g2_buf_1
xbuf_tw7 TW7 tw7_a VDDD VSS sg13g2_buf_1
xbuf_tw8 TW8 tw8_a VDDD VSS sg13g2_buf_1

.ends sar_logic_io

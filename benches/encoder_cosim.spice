.subckt sesfla_encoder clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 code0 code1 code2
+ code3 code4 vddd vssd

* INPUT LOADS
* Each therm pin carries one flip-flop D pin (about 2 fF) and its wire. clk and rst_n reach all 41 flip-flops.
ctherm0 therm0 vssd 5f
ctherm1 therm1 vssd 5f
ctherm2 therm2 vssd 5f
ctherm3 therm3 vssd 5f
ctherm4 therm4 vssd 5f
ctherm5 therm5 vssd 5f
ctherm6 therm6 vssd 5f
ctherm7 therm7 vssd 5f
ctherm8 therm8 vssd 5f
ctherm9 therm9 vssd 5f
ctherm10 therm10 vssd 5f
ctherm11 therm11 vssd 5f
ctherm12 therm12 vssd 5f
ctherm13 therm13 vssd 5f
ctherm14 therm14 vssd 5f
ctherm15 therm15 vssd 5f
ctherm16 therm16 vssd 5f
ctherm17 therm17 vssd 5f
ctherm18 therm18 vssd 5f
ctherm19 therm19 vssd 5f
ctherm20 therm20 vssd 5f
ctherm21 therm21 vssd 5f
ctherm22 therm22 vssd 5f
ctherm23 therm23 vssd 5f
ctherm24 therm24 vssd 5f
ctherm25 therm25 vssd 5f
ctherm26 therm26 vssd 5f
ctherm27 therm27 vssd 5f
ctherm28 therm28 vssd 5f
ctherm29 therm29 vssd 5f
ctherm30 therm30 vssd 5f
cclk clk vssd 80f
creset rst_n vssd 70f

* INPUT BRIDGES
* d_cosim maps the first node of a list to the highest bit of a vector port, so therm and code run from the top bit down.
ainput [clk rst_n therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22
+ therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11
+ therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [clk_logic rst_n_logic therm30_logic therm29_logic therm28_logic therm27_logic therm26_logic therm25_logic
+ therm24_logic therm23_logic therm22_logic therm21_logic therm20_logic therm19_logic therm18_logic therm17_logic
+ therm16_logic therm15_logic therm14_logic therm13_logic therm12_logic therm11_logic therm10_logic therm9_logic
+ therm8_logic therm7_logic therm6_logic therm5_logic therm4_logic therm3_logic therm2_logic therm1_logic
+ therm0_logic] input_bridge
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* RTL
aencoder [clk_logic rst_n_logic therm30_logic therm29_logic therm28_logic therm27_logic therm26_logic therm25_logic
+ therm24_logic therm23_logic therm22_logic therm21_logic therm20_logic therm19_logic therm18_logic therm17_logic
+ therm16_logic therm15_logic therm14_logic therm13_logic therm12_logic therm11_logic therm10_logic therm9_logic
+ therm8_logic therm7_logic therm6_logic therm5_logic therm4_logic therm3_logic therm2_logic therm1_logic
+ therm0_logic]
+ [code4_logic code3_logic code2_logic code1_logic code0_logic] encoder_rtl
* d_cosim holds every output change for 1 ns by default, so its delay is set to 10 ps like the bridges.
.model encoder_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/encoder/sesfla_encoder.vvp"]

* OUTPUT BRIDGES
aoutput [code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [code4 code3 code2 code1 code0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p
.ends sesfla_encoder

* controller as an icarus co-simulation, and its one instance in every bench that runs it
.subckt esker_ctrl_ng CLK RST_N CMP BG_EN TRIM_LD TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CMP_EN SMP SMPT DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 TP15 TP14
+ TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2
+ TP1 TP0 TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6
+ TN5 TN4 TN3 TN2 TN1 TN0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID

* inputs at dvdd/2
abridge_in [CLK RST_N CMP BG_EN TRIM_LD TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0]
+ [d_clk d_rst_n d_cmp d_bg_en d_trim_ld d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0] ctrl_in
.model ctrl_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* controller
* The first input node is in[9] (CLK). The outputs fill out_dac, out_trim and
* out_data of the wrapper in that order, each MSB first.
actrl [d_clk d_rst_n d_cmp d_bg_en d_trim_ld d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0]
+ [d_cmp_en d_smp d_smpt d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2
+ d_dp1 d_dp0 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2
+ d_dn1 d_dn0 d_tp15 d_tp14 d_tp13 d_tp12 d_tp11 d_tp10 d_tp9 d_tp8
+ d_tp7 d_tp6 d_tp5 d_tp4 d_tp3 d_tp2 d_tp1 d_tp0 d_tn15 d_tn14
+ d_tn13 d_tn12 d_tn11 d_tn10 d_tn9 d_tn8 d_tn7 d_tn6 d_tn5 d_tn4
+ d_tn3 d_tn2 d_tn1 d_tn0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_dvalid]
+ ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/esker_ctrl_cosim.vvp"]

* outputs at dvdd with 100 ps edges
abridge_out [d_cmp_en d_smp d_smpt d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2
+ d_dp1 d_dp0 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2
+ d_dn1 d_dn0 d_tp15 d_tp14 d_tp13 d_tp12 d_tp11 d_tp10 d_tp9 d_tp8
+ d_tp7 d_tp6 d_tp5 d_tp4 d_tp3 d_tp2 d_tp1 d_tp0 d_tn15 d_tn14
+ d_tn13 d_tn12 d_tn11 d_tn10 d_tn9 d_tn8 d_tn7 d_tn6 d_tn5 d_tn4
+ d_tn3 d_tn2 d_tn1 d_tn0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_dvalid]
+ [CMP_EN SMP SMPT DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2
+ DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2
+ DN1 DN0 TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8
+ TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 TN15 TN14
+ TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4
+ TN3 TN2 TN1 TN0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DVALID]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
.ends esker_ctrl_ng

xctrl clk rst_n cmp bg_en trim_ld trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cmp_en smp smpt
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ trim4 trim3 trim2 trim1 trim0 cal_done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ esker_ctrl_ng

* biera_logic: biera_ctrl under d_cosim, with its bridges
.subckt biera_logic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 a_vin a_top a_amp a_cfr a_out
+ a_park a_xv a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2
+ b_lo3 b_lo4 b_lo5 b_lo6 amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap
+ strobe lp en amp_pd lad_pd vdd vss

* inputs at half of the lowest supply
alogic_in [ clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 lp en ] [ d_clk d_rst_n d_cmp0 d_cmp1 d_cmp2
+ d_cmp3 d_cmp4 d_cmp5 d_cmp6 d_lp d_en ] logic_in
.model logic_in adc_bridge in_low=0.81 in_high=0.81 rise_delay=10p fall_delay=10p

* rtl/biera_ctrl.sv through rtl/biera_cosim.sv, compiled by make rtl
alogic [ d_clk d_rst_n d_cmp0 d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5 d_cmp6 d_lp d_en ] [ d_a_vin d_a_top d_a_amp
+ d_a_cfr d_a_out d_a_park d_a_xv d_a_hi0 d_a_hi1 d_a_hi2 d_a_hi3 d_a_hi4 d_a_hi5 d_a_hi6 d_a_lo0
+ d_a_lo1 d_a_lo2 d_a_lo3 d_a_lo4 d_a_lo5 d_a_lo6 d_b_top d_b_amp d_b_cfr d_b_out d_b_park d_b_xv
+ d_b_hi0 d_b_hi1 d_b_hi2 d_b_hi3 d_b_hi4 d_b_hi5 d_b_hi6 d_b_lo0 d_b_lo1 d_b_lo2 d_b_lo3 d_b_lo4
+ d_b_lo5 d_b_lo6 d_amp_rst d_out_short d_cm_share d_cm_charge d_mux_in d_mux_out d_c_gate d_c_sig
+ d_c_tap d_strobe d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code_valid d_overrange d_est0 d_est1 d_est2 d_est3 d_est4 d_est5 d_est6 d_est7 d_est8 d_est9 d_est10 d_est11
+ d_est12 d_est13 d_est14 d_est15 d_amp_pd d_lad_pd ] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/biera_cosim.vvp"]

* outputs swing to the supply with 1 ns edges, as a gate's would
* code and estimate stay digital: the convert bench reads the sequencer's own print of them
alogic_out [ d_a_vin d_a_top d_a_amp d_a_cfr d_a_out d_a_park d_a_xv d_a_hi0 d_a_hi1 d_a_hi2 d_a_hi3
+ d_a_hi4 d_a_hi5 d_a_hi6 d_a_lo0 d_a_lo1 d_a_lo2 d_a_lo3 d_a_lo4 d_a_lo5 d_a_lo6 d_b_top d_b_amp
+ d_b_cfr d_b_out d_b_park d_b_xv d_b_hi0 d_b_hi1 d_b_hi2 d_b_hi3 d_b_hi4 d_b_hi5 d_b_hi6 d_b_lo0
+ d_b_lo1 d_b_lo2 d_b_lo3 d_b_lo4 d_b_lo5 d_b_lo6 d_amp_rst d_out_short d_cm_share d_cm_charge
+ d_mux_in d_mux_out d_c_gate d_c_sig d_c_tap d_strobe d_amp_pd d_lad_pd ] [ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6 b_top b_amp
+ b_cfr b_out b_park b_xv b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4
+ b_lo5 b_lo6 amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe amp_pd lad_pd ]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends biera_logic

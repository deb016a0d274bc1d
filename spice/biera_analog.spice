* biera_analog: residue stage, sub-adc and bias
.include spice/biera_mdac.spice
.include spice/biera_subadc.spice

.subckt biera_analog vdd vss vinp vinn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge
+ mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 amp_pd lad_pd

* bias power-down, and with it the amplifier
xd_amp_on amp_pd vss vss vdd vdd amp_on sky130_fd_sc_hd__inv_1
xd_amp_off amp_on vss vss vdd vdd amp_off sky130_fd_sc_hd__inv_1
xbias vdd vss ibias amp_off amp_on biera_bias

xmdac vdd vss vinp vinn vrefp vrefn vcm vcmi ibias outp outn
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge
+ biera_mdac

xsub vdd vss vinp vinn outp outn vladp vladn vcm mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 lad_pd
+ biera_subadc

* wire estimates between the residue stage and the sub-adc
cw_outp outp vss 60f
cw_outn outn vss 60f
cw_ibias ibias vss 30f
.ends biera_analog

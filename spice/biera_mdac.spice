* biera_mdac: two capacitor arrays around one residue amplifier, with their switches and drivers
.subckt biera_mdac
+ vdd vss vinp vinn vrefp vrefn vcm vcmi ibias outp outn
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6
+ a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6
+ b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge

* residue amplifier
xota vdd vss ota_inp ota_inn outp outn vcm ibias cm_share_on cm_share_off cm_charge_on cm_charge_off biera_ota

* arrays
xcap
+ top_ap cf_ap s0_ap s1_ap s2_ap s3_ap s4_ap s5_ap s6_ap sx_ap
+ top_an cf_an s0_an s1_an s2_an s3_an s4_an s5_an s6_an sx_an
+ top_bp cf_bp s0_bp s1_bp s2_bp s3_bp s4_bp s5_bp s6_bp sx_bp
+ top_bn cf_bn s0_bn s1_bn s2_bn s3_bn s4_bn s5_bn s6_bn sx_bn
+ vss vss biera_caparray

* array A, p side
xvin0_ap s0_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4 $ 1 kohm source dominates, bottom plates settle in a few ns
xvin1_ap s1_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin2_ap s2_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin3_ap s3_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin4_ap s4_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin5_ap s5_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin6_ap s6_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvinx_ap sx_ap vinp a_vin_on a_vin_off vdd vss biera_tgate wn=1 wp=2 $ one unit
xout0_ap s0_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4 $ ron under 4 kohm at mid-rail, 0.8 ns on a segment
xout1_ap s1_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout2_ap s2_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout3_ap s3_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout4_ap s4_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout5_ap s5_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout6_ap s6_ap outp a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xoutx_ap sx_ap outp a_out_on a_out_off vdd vss biera_tgate wn=1 wp=2 $ one unit
xpark0_ap s0_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2 $ two cycles to reach vcm, ample
xpark1_ap s1_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark2_ap s2_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark3_ap s3_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark4_ap s4_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark5_ap s5_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark6_ap s6_ap vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xxv_ap sx_ap vcm a_xv_on a_xv_off vdd vss biera_tgate wn=1 wp=2 $ one unit
xhi0_ap s0_ap vrefp a_hi0_on a_hi0_off vdd vss biera_tgate wn=2 wp=4 $ in the feedback path, pole near 500 mhz at the slow corner
xlo0_ap s0_ap vrefn a_lo0_on a_lo0_off vdd vss biera_tgate wn=2 wp=4
xhi1_ap s1_ap vrefp a_hi1_on a_hi1_off vdd vss biera_tgate wn=2 wp=4
xlo1_ap s1_ap vrefn a_lo1_on a_lo1_off vdd vss biera_tgate wn=2 wp=4
xhi2_ap s2_ap vrefp a_hi2_on a_hi2_off vdd vss biera_tgate wn=2 wp=4
xlo2_ap s2_ap vrefn a_lo2_on a_lo2_off vdd vss biera_tgate wn=2 wp=4
xhi3_ap s3_ap vrefp a_hi3_on a_hi3_off vdd vss biera_tgate wn=2 wp=4
xlo3_ap s3_ap vrefn a_lo3_on a_lo3_off vdd vss biera_tgate wn=2 wp=4
xhi4_ap s4_ap vrefp a_hi4_on a_hi4_off vdd vss biera_tgate wn=2 wp=4
xlo4_ap s4_ap vrefn a_lo4_on a_lo4_off vdd vss biera_tgate wn=2 wp=4
xhi5_ap s5_ap vrefp a_hi5_on a_hi5_off vdd vss biera_tgate wn=2 wp=4
xlo5_ap s5_ap vrefn a_lo5_on a_lo5_off vdd vss biera_tgate wn=2 wp=4
xhi6_ap s6_ap vrefp a_hi6_on a_hi6_off vdd vss biera_tgate wn=2 wp=4
xlo6_ap s6_ap vrefn a_lo6_on a_lo6_off vdd vss biera_tgate wn=2 wp=4
xtop_ap top_ap vcmi a_top_on a_top_off vdd vss biera_tgate wn=1 wp=1 $ small for low injection at the sampling edge
xcfr_ap cf_ap vcm a_cfr_on a_cfr_off vdd vss biera_tgate wn=1 wp=2 $ bottom plate of cf, injection harmless
xsum_ap top_ap ota_inn a_amp_on a_amp_off vdd vss biera_tgate wn=4 wp=1 $ nmos conducts near vcmi, about 0.5 ns on the array
xfb_ap cf_ap outp a_fb_on a_fb_off vdd vss biera_tgate wn=4 wp=8 $ cf to the output swings 0.3 to 1.3 v

* array A, n side
xvin0_an s0_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin1_an s1_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin2_an s2_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin3_an s3_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin4_an s4_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin5_an s5_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvin6_an s6_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=2 wp=4
xvinx_an sx_an vinn a_vin_on a_vin_off vdd vss biera_tgate wn=1 wp=2
xout0_an s0_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout1_an s1_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout2_an s2_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout3_an s3_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout4_an s4_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout5_an s5_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xout6_an s6_an outn a_out_on a_out_off vdd vss biera_tgate wn=2 wp=4
xoutx_an sx_an outn a_out_on a_out_off vdd vss biera_tgate wn=1 wp=2
xpark0_an s0_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark1_an s1_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark2_an s2_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark3_an s3_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark4_an s4_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark5_an s5_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xpark6_an s6_an vcm a_park_on a_park_off vdd vss biera_tgate wn=1 wp=2
xxv_an sx_an vcm a_xv_on a_xv_off vdd vss biera_tgate wn=1 wp=2
xhi0_an s0_an vrefn a_hi0_on a_hi0_off vdd vss biera_tgate wn=2 wp=4
xlo0_an s0_an vrefp a_lo0_on a_lo0_off vdd vss biera_tgate wn=2 wp=4
xhi1_an s1_an vrefn a_hi1_on a_hi1_off vdd vss biera_tgate wn=2 wp=4
xlo1_an s1_an vrefp a_lo1_on a_lo1_off vdd vss biera_tgate wn=2 wp=4
xhi2_an s2_an vrefn a_hi2_on a_hi2_off vdd vss biera_tgate wn=2 wp=4
xlo2_an s2_an vrefp a_lo2_on a_lo2_off vdd vss biera_tgate wn=2 wp=4
xhi3_an s3_an vrefn a_hi3_on a_hi3_off vdd vss biera_tgate wn=2 wp=4
xlo3_an s3_an vrefp a_lo3_on a_lo3_off vdd vss biera_tgate wn=2 wp=4
xhi4_an s4_an vrefn a_hi4_on a_hi4_off vdd vss biera_tgate wn=2 wp=4
xlo4_an s4_an vrefp a_lo4_on a_lo4_off vdd vss biera_tgate wn=2 wp=4
xhi5_an s5_an vrefn a_hi5_on a_hi5_off vdd vss biera_tgate wn=2 wp=4
xlo5_an s5_an vrefp a_lo5_on a_lo5_off vdd vss biera_tgate wn=2 wp=4
xhi6_an s6_an vrefn a_hi6_on a_hi6_off vdd vss biera_tgate wn=2 wp=4
xlo6_an s6_an vrefp a_lo6_on a_lo6_off vdd vss biera_tgate wn=2 wp=4
xtop_an top_an vcmi a_top_on a_top_off vdd vss biera_tgate wn=1 wp=1
xcfr_an cf_an vcm a_cfr_on a_cfr_off vdd vss biera_tgate wn=1 wp=2
xsum_an top_an ota_inp a_amp_on a_amp_off vdd vss biera_tgate wn=4 wp=1
xfb_an cf_an outn a_fb_on a_fb_off vdd vss biera_tgate wn=4 wp=8

* array B, p side, sized as array A
xout0_bp s0_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout1_bp s1_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout2_bp s2_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout3_bp s3_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout4_bp s4_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout5_bp s5_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout6_bp s6_bp outp b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xoutx_bp sx_bp outp b_out_on b_out_off vdd vss biera_tgate wn=1 wp=2
xpark0_bp s0_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark1_bp s1_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark2_bp s2_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark3_bp s3_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark4_bp s4_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark5_bp s5_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark6_bp s6_bp vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xxv_bp sx_bp vcm b_xv_on b_xv_off vdd vss biera_tgate wn=1 wp=2
xhi0_bp s0_bp vrefp b_hi0_on b_hi0_off vdd vss biera_tgate wn=2 wp=4
xlo0_bp s0_bp vrefn b_lo0_on b_lo0_off vdd vss biera_tgate wn=2 wp=4
xhi1_bp s1_bp vrefp b_hi1_on b_hi1_off vdd vss biera_tgate wn=2 wp=4
xlo1_bp s1_bp vrefn b_lo1_on b_lo1_off vdd vss biera_tgate wn=2 wp=4
xhi2_bp s2_bp vrefp b_hi2_on b_hi2_off vdd vss biera_tgate wn=2 wp=4
xlo2_bp s2_bp vrefn b_lo2_on b_lo2_off vdd vss biera_tgate wn=2 wp=4
xhi3_bp s3_bp vrefp b_hi3_on b_hi3_off vdd vss biera_tgate wn=2 wp=4
xlo3_bp s3_bp vrefn b_lo3_on b_lo3_off vdd vss biera_tgate wn=2 wp=4
xhi4_bp s4_bp vrefp b_hi4_on b_hi4_off vdd vss biera_tgate wn=2 wp=4
xlo4_bp s4_bp vrefn b_lo4_on b_lo4_off vdd vss biera_tgate wn=2 wp=4
xhi5_bp s5_bp vrefp b_hi5_on b_hi5_off vdd vss biera_tgate wn=2 wp=4
xlo5_bp s5_bp vrefn b_lo5_on b_lo5_off vdd vss biera_tgate wn=2 wp=4
xhi6_bp s6_bp vrefp b_hi6_on b_hi6_off vdd vss biera_tgate wn=2 wp=4
xlo6_bp s6_bp vrefn b_lo6_on b_lo6_off vdd vss biera_tgate wn=2 wp=4
xtop_bp top_bp vcmi b_top_on b_top_off vdd vss biera_tgate wn=1 wp=1
xcfr_bp cf_bp vcm b_cfr_on b_cfr_off vdd vss biera_tgate wn=1 wp=2
xsum_bp top_bp ota_inn b_amp_on b_amp_off vdd vss biera_tgate wn=4 wp=1
xfb_bp cf_bp outp b_fb_on b_fb_off vdd vss biera_tgate wn=4 wp=8

* array B, n side
xout0_bn s0_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout1_bn s1_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout2_bn s2_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout3_bn s3_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout4_bn s4_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout5_bn s5_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xout6_bn s6_bn outn b_out_on b_out_off vdd vss biera_tgate wn=2 wp=4
xoutx_bn sx_bn outn b_out_on b_out_off vdd vss biera_tgate wn=1 wp=2
xpark0_bn s0_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark1_bn s1_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark2_bn s2_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark3_bn s3_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark4_bn s4_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark5_bn s5_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xpark6_bn s6_bn vcm b_park_on b_park_off vdd vss biera_tgate wn=1 wp=2
xxv_bn sx_bn vcm b_xv_on b_xv_off vdd vss biera_tgate wn=1 wp=2
xhi0_bn s0_bn vrefn b_hi0_on b_hi0_off vdd vss biera_tgate wn=2 wp=4
xlo0_bn s0_bn vrefp b_lo0_on b_lo0_off vdd vss biera_tgate wn=2 wp=4
xhi1_bn s1_bn vrefn b_hi1_on b_hi1_off vdd vss biera_tgate wn=2 wp=4
xlo1_bn s1_bn vrefp b_lo1_on b_lo1_off vdd vss biera_tgate wn=2 wp=4
xhi2_bn s2_bn vrefn b_hi2_on b_hi2_off vdd vss biera_tgate wn=2 wp=4
xlo2_bn s2_bn vrefp b_lo2_on b_lo2_off vdd vss biera_tgate wn=2 wp=4
xhi3_bn s3_bn vrefn b_hi3_on b_hi3_off vdd vss biera_tgate wn=2 wp=4
xlo3_bn s3_bn vrefp b_lo3_on b_lo3_off vdd vss biera_tgate wn=2 wp=4
xhi4_bn s4_bn vrefn b_hi4_on b_hi4_off vdd vss biera_tgate wn=2 wp=4
xlo4_bn s4_bn vrefp b_lo4_on b_lo4_off vdd vss biera_tgate wn=2 wp=4
xhi5_bn s5_bn vrefn b_hi5_on b_hi5_off vdd vss biera_tgate wn=2 wp=4
xlo5_bn s5_bn vrefp b_lo5_on b_lo5_off vdd vss biera_tgate wn=2 wp=4
xhi6_bn s6_bn vrefn b_hi6_on b_hi6_off vdd vss biera_tgate wn=2 wp=4
xlo6_bn s6_bn vrefp b_lo6_on b_lo6_off vdd vss biera_tgate wn=2 wp=4
xtop_bn top_bn vcmi b_top_on b_top_off vdd vss biera_tgate wn=1 wp=1
xcfr_bn cf_bn vcm b_cfr_on b_cfr_off vdd vss biera_tgate wn=1 wp=2
xsum_bn top_bn ota_inp b_amp_on b_amp_off vdd vss biera_tgate wn=4 wp=1
xfb_bn cf_bn outn b_fb_on b_fb_off vdd vss biera_tgate wn=4 wp=8

* amplifier reset
xrst_p ota_inp vcmi amp_rst_on amp_rst_off vdd vss biera_tgate wn=1 wp=1 $ input pair gates only
xrst_n ota_inn vcmi amp_rst_on amp_rst_off vdd vss biera_tgate wn=1 wp=1
xshort outp outn out_short_on out_short_off vdd vss biera_tgate wn=2 wp=4 $ clears 2 pf a side within a cycle

* switch drivers
* each control is inverted once to its _off rail and again to its _on rail
* a dac bit's first stage is an and-or-invert that keeps the bit on while the delayed amplify control
* of its array is high (see dac hold below)
xdb_a_top a_top vss vss vdd vdd a_top_off sky130_fd_sc_hd__inv_1 $ 2 small gates
xd_a_top a_top_off vss vss vdd vdd a_top_on sky130_fd_sc_hd__inv_1
xdb_a_amp a_amp vss vss vdd vdd a_amp_off sky130_fd_sc_hd__inv_1 $ 2 gates of 4/1 and the delay chain
xd_a_amp a_amp_off vss vss vdd vdd a_amp_on sky130_fd_sc_hd__inv_2
xdb_a_cfr a_cfr vss vss vdd vdd a_cfr_off sky130_fd_sc_hd__inv_1
xd_a_cfr a_cfr_off vss vss vdd vdd a_cfr_on sky130_fd_sc_hd__inv_1
xdb_a_park a_park vss vss vdd vdd a_park_off sky130_fd_sc_hd__inv_2 $ 14 gates of 1/2
xd_a_park a_park_off vss vss vdd vdd a_park_on sky130_fd_sc_hd__inv_1
xdb_a_xv a_xv vss vss vdd vdd a_xv_off sky130_fd_sc_hd__inv_1
xd_a_xv a_xv_off vss vss vdd vdd a_xv_on sky130_fd_sc_hd__inv_1
xdb_a_hi0 a_hi0_on a_dac_hold a_hi0 vss vss vdd vdd a_hi0_off sky130_fd_sc_hd__a21oi_1 $ 2 gates of 2/4
xd_a_hi0 a_hi0_off vss vss vdd vdd a_hi0_on sky130_fd_sc_hd__inv_1
xdb_a_hi1 a_hi1_on a_dac_hold a_hi1 vss vss vdd vdd a_hi1_off sky130_fd_sc_hd__a21oi_1
xd_a_hi1 a_hi1_off vss vss vdd vdd a_hi1_on sky130_fd_sc_hd__inv_1
xdb_a_hi2 a_hi2_on a_dac_hold a_hi2 vss vss vdd vdd a_hi2_off sky130_fd_sc_hd__a21oi_1
xd_a_hi2 a_hi2_off vss vss vdd vdd a_hi2_on sky130_fd_sc_hd__inv_1
xdb_a_hi3 a_hi3_on a_dac_hold a_hi3 vss vss vdd vdd a_hi3_off sky130_fd_sc_hd__a21oi_1
xd_a_hi3 a_hi3_off vss vss vdd vdd a_hi3_on sky130_fd_sc_hd__inv_1
xdb_a_hi4 a_hi4_on a_dac_hold a_hi4 vss vss vdd vdd a_hi4_off sky130_fd_sc_hd__a21oi_1
xd_a_hi4 a_hi4_off vss vss vdd vdd a_hi4_on sky130_fd_sc_hd__inv_1
xdb_a_hi5 a_hi5_on a_dac_hold a_hi5 vss vss vdd vdd a_hi5_off sky130_fd_sc_hd__a21oi_1
xd_a_hi5 a_hi5_off vss vss vdd vdd a_hi5_on sky130_fd_sc_hd__inv_1
xdb_a_hi6 a_hi6_on a_dac_hold a_hi6 vss vss vdd vdd a_hi6_off sky130_fd_sc_hd__a21oi_1
xd_a_hi6 a_hi6_off vss vss vdd vdd a_hi6_on sky130_fd_sc_hd__inv_1
xdb_a_lo0 a_lo0_on a_dac_hold a_lo0 vss vss vdd vdd a_lo0_off sky130_fd_sc_hd__a21oi_1
xd_a_lo0 a_lo0_off vss vss vdd vdd a_lo0_on sky130_fd_sc_hd__inv_1
xdb_a_lo1 a_lo1_on a_dac_hold a_lo1 vss vss vdd vdd a_lo1_off sky130_fd_sc_hd__a21oi_1
xd_a_lo1 a_lo1_off vss vss vdd vdd a_lo1_on sky130_fd_sc_hd__inv_1
xdb_a_lo2 a_lo2_on a_dac_hold a_lo2 vss vss vdd vdd a_lo2_off sky130_fd_sc_hd__a21oi_1
xd_a_lo2 a_lo2_off vss vss vdd vdd a_lo2_on sky130_fd_sc_hd__inv_1
xdb_a_lo3 a_lo3_on a_dac_hold a_lo3 vss vss vdd vdd a_lo3_off sky130_fd_sc_hd__a21oi_1
xd_a_lo3 a_lo3_off vss vss vdd vdd a_lo3_on sky130_fd_sc_hd__inv_1
xdb_a_lo4 a_lo4_on a_dac_hold a_lo4 vss vss vdd vdd a_lo4_off sky130_fd_sc_hd__a21oi_1
xd_a_lo4 a_lo4_off vss vss vdd vdd a_lo4_on sky130_fd_sc_hd__inv_1
xdb_a_lo5 a_lo5_on a_dac_hold a_lo5 vss vss vdd vdd a_lo5_off sky130_fd_sc_hd__a21oi_1
xd_a_lo5 a_lo5_off vss vss vdd vdd a_lo5_on sky130_fd_sc_hd__inv_1
xdb_a_lo6 a_lo6_on a_dac_hold a_lo6 vss vss vdd vdd a_lo6_off sky130_fd_sc_hd__a21oi_1
xd_a_lo6 a_lo6_off vss vss vdd vdd a_lo6_on sky130_fd_sc_hd__inv_1
xdb_b_top b_top vss vss vdd vdd b_top_off sky130_fd_sc_hd__inv_1
xd_b_top b_top_off vss vss vdd vdd b_top_on sky130_fd_sc_hd__inv_1
xdb_b_amp b_amp vss vss vdd vdd b_amp_off sky130_fd_sc_hd__inv_1
xd_b_amp b_amp_off vss vss vdd vdd b_amp_on sky130_fd_sc_hd__inv_2
xdb_b_cfr b_cfr vss vss vdd vdd b_cfr_off sky130_fd_sc_hd__inv_1
xd_b_cfr b_cfr_off vss vss vdd vdd b_cfr_on sky130_fd_sc_hd__inv_1
xdb_b_park b_park vss vss vdd vdd b_park_off sky130_fd_sc_hd__inv_2
xd_b_park b_park_off vss vss vdd vdd b_park_on sky130_fd_sc_hd__inv_1
xdb_b_xv b_xv vss vss vdd vdd b_xv_off sky130_fd_sc_hd__inv_1
xd_b_xv b_xv_off vss vss vdd vdd b_xv_on sky130_fd_sc_hd__inv_1
xdb_b_hi0 b_hi0_on b_dac_hold b_hi0 vss vss vdd vdd b_hi0_off sky130_fd_sc_hd__a21oi_1
xd_b_hi0 b_hi0_off vss vss vdd vdd b_hi0_on sky130_fd_sc_hd__inv_1
xdb_b_hi1 b_hi1_on b_dac_hold b_hi1 vss vss vdd vdd b_hi1_off sky130_fd_sc_hd__a21oi_1
xd_b_hi1 b_hi1_off vss vss vdd vdd b_hi1_on sky130_fd_sc_hd__inv_1
xdb_b_hi2 b_hi2_on b_dac_hold b_hi2 vss vss vdd vdd b_hi2_off sky130_fd_sc_hd__a21oi_1
xd_b_hi2 b_hi2_off vss vss vdd vdd b_hi2_on sky130_fd_sc_hd__inv_1
xdb_b_hi3 b_hi3_on b_dac_hold b_hi3 vss vss vdd vdd b_hi3_off sky130_fd_sc_hd__a21oi_1
xd_b_hi3 b_hi3_off vss vss vdd vdd b_hi3_on sky130_fd_sc_hd__inv_1
xdb_b_hi4 b_hi4_on b_dac_hold b_hi4 vss vss vdd vdd b_hi4_off sky130_fd_sc_hd__a21oi_1
xd_b_hi4 b_hi4_off vss vss vdd vdd b_hi4_on sky130_fd_sc_hd__inv_1
xdb_b_hi5 b_hi5_on b_dac_hold b_hi5 vss vss vdd vdd b_hi5_off sky130_fd_sc_hd__a21oi_1
xd_b_hi5 b_hi5_off vss vss vdd vdd b_hi5_on sky130_fd_sc_hd__inv_1
xdb_b_hi6 b_hi6_on b_dac_hold b_hi6 vss vss vdd vdd b_hi6_off sky130_fd_sc_hd__a21oi_1
xd_b_hi6 b_hi6_off vss vss vdd vdd b_hi6_on sky130_fd_sc_hd__inv_1
xdb_b_lo0 b_lo0_on b_dac_hold b_lo0 vss vss vdd vdd b_lo0_off sky130_fd_sc_hd__a21oi_1
xd_b_lo0 b_lo0_off vss vss vdd vdd b_lo0_on sky130_fd_sc_hd__inv_1
xdb_b_lo1 b_lo1_on b_dac_hold b_lo1 vss vss vdd vdd b_lo1_off sky130_fd_sc_hd__a21oi_1
xd_b_lo1 b_lo1_off vss vss vdd vdd b_lo1_on sky130_fd_sc_hd__inv_1
xdb_b_lo2 b_lo2_on b_dac_hold b_lo2 vss vss vdd vdd b_lo2_off sky130_fd_sc_hd__a21oi_1
xd_b_lo2 b_lo2_off vss vss vdd vdd b_lo2_on sky130_fd_sc_hd__inv_1
xdb_b_lo3 b_lo3_on b_dac_hold b_lo3 vss vss vdd vdd b_lo3_off sky130_fd_sc_hd__a21oi_1
xd_b_lo3 b_lo3_off vss vss vdd vdd b_lo3_on sky130_fd_sc_hd__inv_1
xdb_b_lo4 b_lo4_on b_dac_hold b_lo4 vss vss vdd vdd b_lo4_off sky130_fd_sc_hd__a21oi_1
xd_b_lo4 b_lo4_off vss vss vdd vdd b_lo4_on sky130_fd_sc_hd__inv_1
xdb_b_lo5 b_lo5_on b_dac_hold b_lo5 vss vss vdd vdd b_lo5_off sky130_fd_sc_hd__a21oi_1
xd_b_lo5 b_lo5_off vss vss vdd vdd b_lo5_on sky130_fd_sc_hd__inv_1
xdb_b_lo6 b_lo6_on b_dac_hold b_lo6 vss vss vdd vdd b_lo6_off sky130_fd_sc_hd__a21oi_1
xd_b_lo6 b_lo6_off vss vss vdd vdd b_lo6_on sky130_fd_sc_hd__inv_1
xdb_amp_rst amp_rst vss vss vdd vdd amp_rst_off sky130_fd_sc_hd__inv_1
xd_amp_rst amp_rst_off vss vss vdd vdd amp_rst_on sky130_fd_sc_hd__inv_1
xdb_out_short out_short vss vss vdd vdd out_short_off sky130_fd_sc_hd__inv_1
xd_out_short out_short_off vss vss vdd vdd out_short_on sky130_fd_sc_hd__inv_1
xdb_cm_share cm_share vss vss vdd vdd cm_share_off sky130_fd_sc_hd__inv_1 $ cmfb switches inside the amplifier
xd_cm_share cm_share_off vss vss vdd vdd cm_share_on sky130_fd_sc_hd__inv_2
xdb_cm_charge cm_charge vss vss vdd vdd cm_charge_off sky130_fd_sc_hd__inv_1
xd_cm_charge cm_charge_off vss vss vdd vdd cm_charge_on sky130_fd_sc_hd__inv_2

* late release
* on the edge where an array leaves the amplifier, its summing-node switches must open first.
* the feedback switches and the other array's output switches close with their control but open
* about 1.5 ns later, because their signal-dependent channel charge would otherwise reach the
* amplifier inputs, which float until the next array joins and carry it into that residue.
* the input switches of A open the same way after the top plates on the sampling edge, so that the
* sample is taken by the top plates alone and the input need hold only until the delayed release
xdly1_a_fb a_amp vss vss vdd vdd a_fb_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_a_fb a_fb_delay1 vss vss vdd vdd a_fb_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdb_a_fb a_amp a_fb_delay2 vss vss vdd vdd a_fb_off sky130_fd_sc_hd__nor2_1 $ 2 gates of 4/8
xd_a_fb a_fb_off vss vss vdd vdd a_fb_on sky130_fd_sc_hd__inv_2
xdly1_b_fb b_amp vss vss vdd vdd b_fb_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_b_fb b_fb_delay1 vss vss vdd vdd b_fb_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdb_b_fb b_amp b_fb_delay2 vss vss vdd vdd b_fb_off sky130_fd_sc_hd__nor2_1
xd_b_fb b_fb_off vss vss vdd vdd b_fb_on sky130_fd_sc_hd__inv_2
xdly1_a_vin a_vin vss vss vdd vdd a_vin_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_a_vin a_vin_delay1 vss vss vdd vdd a_vin_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdb_a_vin a_vin a_vin_delay2 vss vss vdd vdd a_vin_off sky130_fd_sc_hd__nor2_4 $ 16 gates of 2/4 and 1/2
xd_a_vin a_vin_off vss vss vdd vdd a_vin_on sky130_fd_sc_hd__inv_2
xdly1_a_out a_out vss vss vdd vdd a_out_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_a_out a_out_delay1 vss vss vdd vdd a_out_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdb_a_out a_out a_out_delay2 vss vss vdd vdd a_out_off sky130_fd_sc_hd__nor2_4 $ 16 gates of 2/4 and 1/2
xd_a_out a_out_off vss vss vdd vdd a_out_on sky130_fd_sc_hd__inv_2
xdly1_b_out b_out vss vss vdd vdd b_out_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_b_out b_out_delay1 vss vss vdd vdd b_out_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdb_b_out b_out b_out_delay2 vss vss vdd vdd b_out_off sky130_fd_sc_hd__nor2_4
xd_b_out b_out_off vss vss vdd vdd b_out_on sky130_fd_sc_hd__inv_2

* dac hold
* the dac switches of an array that leaves the amplifier must also open after its summing-node switches.
* their channel charge depends on the dac level, and at the fast corner it reached the floating amplifier
* inputs and was carried into the next residue, about 9 mv a level, so each bit stays on until the
* delayed amplify control falls
xbuf_a_dac a_fb_delay2 vss vss vdd vdd a_dac_hold sky130_fd_sc_hd__buf_2 $ 14 gates, fb delay chain unloaded
xbuf_b_dac b_fb_delay2 vss vss vdd vdd b_dac_hold sky130_fd_sc_hd__buf_2 $ 14 gates, fb delay chain unloaded

* wire estimates
cw_a_vin_on a_vin_on vss 30f
cw_a_vin_off a_vin_off vss 30f
cw_a_top_on a_top_on vss 15f
cw_a_top_off a_top_off vss 15f
cw_a_amp_on a_amp_on vss 20f
cw_a_amp_off a_amp_off vss 20f
cw_a_cfr_on a_cfr_on vss 15f
cw_a_cfr_off a_cfr_off vss 15f
cw_a_out_on a_out_on vss 30f
cw_a_out_off a_out_off vss 30f
cw_a_park_on a_park_on vss 30f
cw_a_park_off a_park_off vss 30f
cw_a_xv_on a_xv_on vss 15f
cw_a_xv_off a_xv_off vss 15f
cw_a_hi0_on a_hi0_on vss 15f
cw_a_hi0_off a_hi0_off vss 15f
cw_a_hi1_on a_hi1_on vss 15f
cw_a_hi1_off a_hi1_off vss 15f
cw_a_hi2_on a_hi2_on vss 15f
cw_a_hi2_off a_hi2_off vss 15f
cw_a_hi3_on a_hi3_on vss 15f
cw_a_hi3_off a_hi3_off vss 15f
cw_a_hi4_on a_hi4_on vss 15f
cw_a_hi4_off a_hi4_off vss 15f
cw_a_hi5_on a_hi5_on vss 15f
cw_a_hi5_off a_hi5_off vss 15f
cw_a_hi6_on a_hi6_on vss 15f
cw_a_hi6_off a_hi6_off vss 15f
cw_a_lo0_on a_lo0_on vss 15f
cw_a_lo0_off a_lo0_off vss 15f
cw_a_lo1_on a_lo1_on vss 15f
cw_a_lo1_off a_lo1_off vss 15f
cw_a_lo2_on a_lo2_on vss 15f
cw_a_lo2_off a_lo2_off vss 15f
cw_a_lo3_on a_lo3_on vss 15f
cw_a_lo3_off a_lo3_off vss 15f
cw_a_lo4_on a_lo4_on vss 15f
cw_a_lo4_off a_lo4_off vss 15f
cw_a_lo5_on a_lo5_on vss 15f
cw_a_lo5_off a_lo5_off vss 15f
cw_a_lo6_on a_lo6_on vss 15f
cw_a_lo6_off a_lo6_off vss 15f
cw_b_top_on b_top_on vss 15f
cw_b_top_off b_top_off vss 15f
cw_b_amp_on b_amp_on vss 20f
cw_b_amp_off b_amp_off vss 20f
cw_b_cfr_on b_cfr_on vss 15f
cw_b_cfr_off b_cfr_off vss 15f
cw_b_out_on b_out_on vss 30f
cw_b_out_off b_out_off vss 30f
cw_b_park_on b_park_on vss 30f
cw_b_park_off b_park_off vss 30f
cw_b_xv_on b_xv_on vss 15f
cw_b_xv_off b_xv_off vss 15f
cw_b_hi0_on b_hi0_on vss 15f
cw_b_hi0_off b_hi0_off vss 15f
cw_b_hi1_on b_hi1_on vss 15f
cw_b_hi1_off b_hi1_off vss 15f
cw_b_hi2_on b_hi2_on vss 15f
cw_b_hi2_off b_hi2_off vss 15f
cw_b_hi3_on b_hi3_on vss 15f
cw_b_hi3_off b_hi3_off vss 15f
cw_b_hi4_on b_hi4_on vss 15f
cw_b_hi4_off b_hi4_off vss 15f
cw_b_hi5_on b_hi5_on vss 15f
cw_b_hi5_off b_hi5_off vss 15f
cw_b_hi6_on b_hi6_on vss 15f
cw_b_hi6_off b_hi6_off vss 15f
cw_b_lo0_on b_lo0_on vss 15f
cw_b_lo0_off b_lo0_off vss 15f
cw_b_lo1_on b_lo1_on vss 15f
cw_b_lo1_off b_lo1_off vss 15f
cw_b_lo2_on b_lo2_on vss 15f
cw_b_lo2_off b_lo2_off vss 15f
cw_b_lo3_on b_lo3_on vss 15f
cw_b_lo3_off b_lo3_off vss 15f
cw_b_lo4_on b_lo4_on vss 15f
cw_b_lo4_off b_lo4_off vss 15f
cw_b_lo5_on b_lo5_on vss 15f
cw_b_lo5_off b_lo5_off vss 15f
cw_b_lo6_on b_lo6_on vss 15f
cw_b_lo6_off b_lo6_off vss 15f
cw_amp_rst_on amp_rst_on vss 15f
cw_amp_rst_off amp_rst_off vss 15f
cw_out_short_on out_short_on vss 15f
cw_out_short_off out_short_off vss 15f
cw_cm_share_on cm_share_on vss 20f
cw_cm_share_off cm_share_off vss 20f
cw_cm_charge_on cm_charge_on vss 20f
cw_cm_charge_off cm_charge_off vss 20f
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
cw_vrefp vrefp vss 40f
cw_vrefn vrefn vss 40f
cw_vcm vcm vss 40f
cw_vcmi vcmi vss 20f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_a_vin_delay2 a_vin_delay2 vss 5f
cw_a_fb_on a_fb_on vss 20f
cw_a_fb_off a_fb_off vss 20f
cw_b_fb_on b_fb_on vss 20f
cw_b_fb_off b_fb_off vss 20f
cw_a_dac_hold a_dac_hold vss 30f
cw_b_dac_hold b_dac_hold vss 30f
.ends biera_mdac

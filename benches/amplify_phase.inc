* biera amplify-on-A network around the amplifier: arrays, switches, input reset, sub-adc load and wires

* capacitor arrays and their switches at the static amplify-on-A levels (en = vdd, en_b = 0 when closed)
xcap top_ap cf_ap s0_ap s1_ap s2_ap s3_ap s4_ap s5_ap s6_ap sx_ap
+ top_an cf_an s0_an s1_an s2_an s3_an s4_an s5_an s6_an sx_an
+ top_bp cf_bp s0_bp s1_bp s2_bp s3_bp s4_bp s5_bp s6_bp sx_bp
+ top_bn cf_bn s0_bn s1_bn s2_bn s3_bn s4_bn s5_bn s6_bn sx_bn
+ 0 0 biera_caparray

* array A, p side: summing plate to the amplifier, cf to the output, dac of four ones
xsum_ap top_ap ainn vdd 0 vdd 0 biera_tgate wn=4 wp=1
xfb_ap cf_ap outp vdd 0 vdd 0 biera_tgate wn=4 wp=8
xtop_ap top_ap vcmi 0 vdd vdd 0 biera_tgate wn=1 wp=1
xcfr_ap cf_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi0_ap s0_ap vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo0_ap s0_ap vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin0_ap s0_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout0_ap s0_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark0_ap s0_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi1_ap s1_ap vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo1_ap s1_ap vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin1_ap s1_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout1_ap s1_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark1_ap s1_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi2_ap s2_ap vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo2_ap s2_ap vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin2_ap s2_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout2_ap s2_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark2_ap s2_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi3_ap s3_ap vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo3_ap s3_ap vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin3_ap s3_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout3_ap s3_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark3_ap s3_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi4_ap s4_ap vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo4_ap s4_ap vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xvin4_ap s4_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout4_ap s4_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark4_ap s4_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi5_ap s5_ap vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo5_ap s5_ap vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xvin5_ap s5_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout5_ap s5_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark5_ap s5_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi6_ap s6_ap vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo6_ap s6_ap vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xvin6_ap s6_ap vinp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout6_ap s6_ap outp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark6_ap s6_ap vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xxv_ap sx_ap vcm vdd 0 vdd 0 biera_tgate wn=1 wp=2
xvinx_ap sx_ap vinp 0 vdd vdd 0 biera_tgate wn=1 wp=2
xoutx_ap sx_ap outp 0 vdd vdd 0 biera_tgate wn=1 wp=2

* array A, n side: summing plate to the amplifier, cf to the output, dac of four ones
xsum_an top_an ainp vdd 0 vdd 0 biera_tgate wn=4 wp=1
xfb_an cf_an outn vdd 0 vdd 0 biera_tgate wn=4 wp=8
xtop_an top_an vcmi 0 vdd vdd 0 biera_tgate wn=1 wp=1
xcfr_an cf_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi0_an s0_an vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo0_an s0_an vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin0_an s0_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout0_an s0_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark0_an s0_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi1_an s1_an vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo1_an s1_an vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin1_an s1_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout1_an s1_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark1_an s1_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi2_an s2_an vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo2_an s2_an vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin2_an s2_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout2_an s2_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark2_an s2_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi3_an s3_an vrefn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xlo3_an s3_an vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xvin3_an s3_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout3_an s3_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark3_an s3_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi4_an s4_an vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo4_an s4_an vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xvin4_an s4_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout4_an s4_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark4_an s4_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi5_an s5_an vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo5_an s5_an vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xvin5_an s5_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout5_an s5_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark5_an s5_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi6_an s6_an vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo6_an s6_an vrefp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xvin6_an s6_an vinn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout6_an s6_an outn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xpark6_an s6_an vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xxv_an sx_an vcm vdd 0 vdd 0 biera_tgate wn=1 wp=2
xvinx_an sx_an vinn 0 vdd vdd 0 biera_tgate wn=1 wp=2
xoutx_an sx_an outn 0 vdd vdd 0 biera_tgate wn=1 wp=2

* array B, p side: tracks the output, top plates at vcmi, cf in reset
xsum_bp top_bp ainn 0 vdd vdd 0 biera_tgate wn=4 wp=1
xfb_bp cf_bp outp 0 vdd vdd 0 biera_tgate wn=4 wp=8
xtop_bp top_bp vcmi vdd 0 vdd 0 biera_tgate wn=1 wp=1
xcfr_bp cf_bp vcm vdd 0 vdd 0 biera_tgate wn=1 wp=2
xhi0_bp s0_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo0_bp s0_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout0_bp s0_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark0_bp s0_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi1_bp s1_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo1_bp s1_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout1_bp s1_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark1_bp s1_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi2_bp s2_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo2_bp s2_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout2_bp s2_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark2_bp s2_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi3_bp s3_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo3_bp s3_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout3_bp s3_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark3_bp s3_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi4_bp s4_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo4_bp s4_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout4_bp s4_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark4_bp s4_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi5_bp s5_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo5_bp s5_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout5_bp s5_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark5_bp s5_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi6_bp s6_bp vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo6_bp s6_bp vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout6_bp s6_bp outp vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark6_bp s6_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xxv_bp sx_bp vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xoutx_bp sx_bp outp vdd 0 vdd 0 biera_tgate wn=1 wp=2

* array B, n side: tracks the output, top plates at vcmi, cf in reset
xsum_bn top_bn ainp 0 vdd vdd 0 biera_tgate wn=4 wp=1
xfb_bn cf_bn outn 0 vdd vdd 0 biera_tgate wn=4 wp=8
xtop_bn top_bn vcmi vdd 0 vdd 0 biera_tgate wn=1 wp=1
xcfr_bn cf_bn vcm vdd 0 vdd 0 biera_tgate wn=1 wp=2
xhi0_bn s0_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo0_bn s0_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout0_bn s0_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark0_bn s0_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi1_bn s1_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo1_bn s1_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout1_bn s1_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark1_bn s1_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi2_bn s2_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo2_bn s2_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout2_bn s2_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark2_bn s2_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi3_bn s3_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo3_bn s3_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout3_bn s3_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark3_bn s3_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi4_bn s4_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo4_bn s4_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout4_bn s4_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark4_bn s4_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi5_bn s5_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo5_bn s5_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout5_bn s5_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark5_bn s5_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xhi6_bn s6_bn vrefn 0 vdd vdd 0 biera_tgate wn=2 wp=4
xlo6_bn s6_bn vrefp 0 vdd vdd 0 biera_tgate wn=2 wp=4
xout6_bn s6_bn outn vdd 0 vdd 0 biera_tgate wn=2 wp=4
xpark6_bn s6_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xxv_bn sx_bn vcm 0 vdd vdd 0 biera_tgate wn=1 wp=2
xoutx_bn sx_bn outn vdd 0 vdd 0 biera_tgate wn=1 wp=2

* amplifier input reset and output short, open
xrst_p ainp vcmi 0 vdd vdd 0 biera_tgate wn=1 wp=1
xrst_n ainn vcmi 0 vdd vdd 0 biera_tgate wn=1 wp=1
xshort outp outn 0 vdd vdd 0 biera_tgate wn=2 wp=4

* sub-adc tracking the output
xsub vdd 0 vinp vinn outp outn vladp vladn vcm 0 vdd vdd vdd 0 0
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 0 biera_subadc

* wire estimates
cw_outp outp 0 40f
cw_outn outn 0 40f
cw_ainp ainp 0 10f
cw_ainn ainn 0 10f

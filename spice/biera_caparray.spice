* biera_caparray: four half-arrays of 67 mim units, common centroid, with dummies
.subckt biera_caparray
+ top_ap cf_ap s0_ap s1_ap s2_ap s3_ap s4_ap s5_ap s6_ap sx_ap
+ top_an cf_an s0_an s1_an s2_an s3_an s4_an s5_an s6_an sx_an
+ top_bp cf_bp s0_bp s1_bp s2_bp s3_bp s4_bp s5_bp s6_bp sx_bp
+ top_bn cf_bn s0_bn s1_bn s2_bn s3_bn s4_bn s5_bn s6_bn sx_bn
+ dmy vss

* half-array ap
xc_ap_s0_0 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_1 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_2 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_3 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_4 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_5 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_6 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s0_7 top_ap s0_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_0 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_1 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_2 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_3 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_4 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_5 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_6 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s1_7 top_ap s1_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_0 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_1 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_2 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_3 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_4 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_5 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_6 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s2_7 top_ap s2_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_0 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_1 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_2 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_3 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_4 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_5 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_6 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s3_7 top_ap s3_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_0 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_1 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_2 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_3 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_4 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_5 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_6 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s4_7 top_ap s4_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_0 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_1 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_2 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_3 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_4 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_5 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_6 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s5_7 top_ap s5_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_0 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_1 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_2 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_3 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_4 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_5 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_6 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_s6_7 top_ap s6_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_sx top_ap sx_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_0 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_1 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_2 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_3 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_4 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_5 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_6 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_7 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_8 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ap_cf_9 top_ap cf_ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* half-array an
xc_an_s0_0 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_1 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_2 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_3 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_4 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_5 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_6 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s0_7 top_an s0_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_0 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_1 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_2 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_3 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_4 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_5 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_6 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s1_7 top_an s1_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_0 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_1 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_2 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_3 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_4 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_5 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_6 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s2_7 top_an s2_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_0 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_1 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_2 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_3 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_4 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_5 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_6 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s3_7 top_an s3_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_0 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_1 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_2 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_3 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_4 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_5 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_6 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s4_7 top_an s4_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_0 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_1 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_2 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_3 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_4 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_5 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_6 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s5_7 top_an s5_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_0 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_1 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_2 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_3 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_4 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_5 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_6 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_s6_7 top_an s6_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_sx top_an sx_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_0 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_1 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_2 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_3 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_4 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_5 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_6 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_7 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_8 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_an_cf_9 top_an cf_an sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* half-array bp
xc_bp_s0_0 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_1 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_2 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_3 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_4 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_5 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_6 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s0_7 top_bp s0_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_0 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_1 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_2 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_3 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_4 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_5 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_6 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s1_7 top_bp s1_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_0 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_1 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_2 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_3 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_4 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_5 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_6 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s2_7 top_bp s2_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_0 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_1 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_2 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_3 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_4 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_5 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_6 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s3_7 top_bp s3_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_0 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_1 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_2 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_3 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_4 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_5 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_6 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s4_7 top_bp s4_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_0 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_1 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_2 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_3 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_4 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_5 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_6 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s5_7 top_bp s5_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_0 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_1 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_2 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_3 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_4 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_5 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_6 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_s6_7 top_bp s6_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_sx top_bp sx_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_0 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_1 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_2 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_3 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_4 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_5 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_6 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_7 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_8 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bp_cf_9 top_bp cf_bp sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* half-array bn
xc_bn_s0_0 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_1 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_2 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_3 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_4 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_5 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_6 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s0_7 top_bn s0_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_0 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_1 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_2 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_3 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_4 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_5 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_6 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s1_7 top_bn s1_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_0 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_1 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_2 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_3 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_4 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_5 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_6 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s2_7 top_bn s2_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_0 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_1 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_2 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_3 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_4 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_5 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_6 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s3_7 top_bn s3_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_0 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_1 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_2 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_3 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_4 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_5 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_6 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s4_7 top_bn s4_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_0 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_1 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_2 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_3 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_4 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_5 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_6 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s5_7 top_bn s5_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_0 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_1 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_2 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_3 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_4 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_5 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_6 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_s6_7 top_bn s6_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_sx top_bn sx_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_0 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_1 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_2 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_3 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_4 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_5 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_6 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_7 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_8 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_bn_cf_9 top_bn cf_bn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* dummies: a ring of 70 around the 17 x 16 core, and 4 at its spare sites
xc_dmy_0 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_1 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_2 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_3 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_4 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_5 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_6 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_7 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_8 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_9 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_10 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_11 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_12 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_13 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_14 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_15 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_16 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_17 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_18 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_19 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_20 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_21 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_22 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_23 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_24 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_25 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_26 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_27 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_28 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_29 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_30 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_31 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_32 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_33 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_34 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_35 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_36 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_37 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_38 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_39 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_40 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_41 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_42 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_43 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_44 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_45 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_46 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_47 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_48 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_49 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_50 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_51 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_52 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_53 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_54 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_55 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_56 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_57 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_58 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_59 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_60 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_61 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_62 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_63 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_64 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_65 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_66 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_67 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_68 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_69 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_70 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_71 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_72 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_dmy_73 dmy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends biera_caparray

* ideal 20 ks/s convert deck: known inputs, output common modes, ladder taps and source currents
* conversion j samples on edge s_j (70, 170, 1170, ..., 9170, 9270), and phase counts cycles from that
* edge. its input is vin_step (j - 2) at s_j, and the output common mode less vcm is cm_first + cm_step j
* + cm_instant (k - 2) at s_j + 15 (k - 1) (k = 2, 3, 4). near is 0 within 0.45 cycles of each of these
* edges and -1 or +1 from 0.9 cycles before or after it, and moves the input by 50 mv and the common mode
* by 5 mv, so that a reading one cycle off is clearly out. the bench rounds its times to six digits, up
* to 0.5 ns at 500 us, which the flat part takes

* the taps t0, t3 and t6 are 0.425 + gain0 shift, 0.8 + gain3 shift and 1.175 + gain6 shift, where
* shift is tap_step j + tap_bow (j - 6)^2 from 20 ns to 1 ns before edge s_j + 3. kick moves shift by
* 5 mv from that edge to half a cycle past it and by -5 mv half a cycle before it, so that a reading
* after the edge or a cycle off is out. kick is a pwl source, whose corners are all time points, so a
* reading between them is exact

.param vdd=1.8
.param vin_step=0.04 cm_first=0.002 cm_step=0.0005 cm_instant=-0.001
.param tap_step=0.001 tap_bow=0 gain0=1 gain3=2 gain6=-1
.param busy_ua=200
.param vdd_lp_ua=15 refp_lp_ua=0.1 refn_lp_ua=-0.05 ladp_lp_ua=2 ladn_lp_ua=-0.6 vcm_lp_ua=0.01 vcmi_lp_ua=-0.01

* conversion number and sampling edge, each stepping 25 cycles before the conversion samples
vnumber number 0 pwl(0 0 {tedge+145*tclk} 0 {tedge+145*tclk+1n} 1 {tedge+1145*tclk} 1
+ {tedge+1145*tclk+1n} 2 {tedge+2145*tclk} 2 {tedge+2145*tclk+1n} 3 {tedge+3145*tclk} 3
+ {tedge+3145*tclk+1n} 4 {tedge+4145*tclk} 4 {tedge+4145*tclk+1n} 5 {tedge+5145*tclk} 5
+ {tedge+5145*tclk+1n} 6 {tedge+6145*tclk} 6 {tedge+6145*tclk+1n} 7 {tedge+7145*tclk} 7
+ {tedge+7145*tclk+1n} 8 {tedge+8145*tclk} 8 {tedge+8145*tclk+1n} 9 {tedge+9145*tclk} 9
+ {tedge+9145*tclk+1n} 10 {tedge+9245*tclk} 10 {tedge+9245*tclk+1n} 11)
vsampled sampled 0 pwl(0 70 {tedge+145*tclk} 70 {tedge+145*tclk+1n} 170 {tedge+1145*tclk} 170
+ {tedge+1145*tclk+1n} 1170 {tedge+2145*tclk} 1170 {tedge+2145*tclk+1n} 2170 {tedge+3145*tclk} 2170
+ {tedge+3145*tclk+1n} 3170 {tedge+4145*tclk} 3170 {tedge+4145*tclk+1n} 4170 {tedge+5145*tclk} 4170
+ {tedge+5145*tclk+1n} 5170 {tedge+6145*tclk} 5170 {tedge+6145*tclk+1n} 6170 {tedge+7145*tclk} 6170
+ {tedge+7145*tclk+1n} 7170 {tedge+8145*tclk} 7170 {tedge+8145*tclk+1n} 8170 {tedge+9145*tclk} 8170
+ {tedge+9145*tclk+1n} 9170 {tedge+9245*tclk} 9170 {tedge+9245*tclk+1n} 9270)
bphase phase 0 v=(time - {tedge})/{tclk} - v(sampled)
bslot slot 0 v=max(0, min(2, floor((v(phase) - 7.5)/15)))
bdistance distance 0 v=v(phase) - (v(phase) < 7.5 ? 0 : v(phase) < 22.5 ? 15 : v(phase) < 37.5 ? 30 : 45)
bnear near 0 v=sgn(v(distance))*max(0, min(1, (abs(v(distance)) - 0.45)/0.45))
vkick kick 0 pwl(0 -1
+ {tedge+72.5*tclk} -1 {tedge+72.6*tclk} 0 {tedge+73*tclk-1n} 0 {tedge+73*tclk} 1 {tedge+73.5*tclk} 1
+ {tedge+172.5*tclk} -1 {tedge+172.6*tclk} 0 {tedge+173*tclk-1n} 0 {tedge+173*tclk} 1 {tedge+173.5*tclk} 1
+ {tedge+1172.5*tclk} -1 {tedge+1172.6*tclk} 0 {tedge+1173*tclk-1n} 0 {tedge+1173*tclk} 1 {tedge+1173.5*tclk} 1
+ {tedge+2172.5*tclk} -1 {tedge+2172.6*tclk} 0 {tedge+2173*tclk-1n} 0 {tedge+2173*tclk} 1 {tedge+2173.5*tclk} 1
+ {tedge+3172.5*tclk} -1 {tedge+3172.6*tclk} 0 {tedge+3173*tclk-1n} 0 {tedge+3173*tclk} 1 {tedge+3173.5*tclk} 1
+ {tedge+4172.5*tclk} -1 {tedge+4172.6*tclk} 0 {tedge+4173*tclk-1n} 0 {tedge+4173*tclk} 1 {tedge+4173.5*tclk} 1
+ {tedge+5172.5*tclk} -1 {tedge+5172.6*tclk} 0 {tedge+5173*tclk-1n} 0 {tedge+5173*tclk} 1 {tedge+5173.5*tclk} 1
+ {tedge+6172.5*tclk} -1 {tedge+6172.6*tclk} 0 {tedge+6173*tclk-1n} 0 {tedge+6173*tclk} 1 {tedge+6173.5*tclk} 1
+ {tedge+7172.5*tclk} -1 {tedge+7172.6*tclk} 0 {tedge+7173*tclk-1n} 0 {tedge+7173*tclk} 1 {tedge+7173.5*tclk} 1
+ {tedge+8172.5*tclk} -1 {tedge+8172.6*tclk} 0 {tedge+8173*tclk-1n} 0 {tedge+8173*tclk} 1 {tedge+8173.5*tclk} 1
+ {tedge+9172.5*tclk} -1 {tedge+9172.6*tclk} 0 {tedge+9173*tclk-1n} 0 {tedge+9173*tclk} 1 {tedge+9173.5*tclk} 1
+ {tedge+9272.5*tclk} -1 {tedge+9272.6*tclk} 0 {tedge+9273*tclk-1n} 0 {tedge+9273*tclk} 1 {tedge+9273.5*tclk} 1)

* input through 1 kohm, as the bench has it
bvind vind 0 v={vin_step}*(v(number) - 2) + 0.05*v(near)
bsrcp srcp 0 v={vicm} + v(vind)/2
bsrcn srcn 0 v={vicm} - v(vind)/2
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* residue common mode and tap shift
bcm cm 0 v={cm_first} + {cm_step}*v(number) + {cm_instant}*v(slot) + 0.005*v(near)
bshift shift 0 v={tap_step}*v(number) + {tap_bow}*(v(number) - 6)^2 + 0.005*v(kick)

.subckt ideal_ladder shift
bt0 t0 0 v=0.425 + {gain0}*v(shift)
bt3 t3 0 v=0.8 + {gain3}*v(shift)
bt6 t6 0 v=1.175 + {gain6}*v(shift)
.ends ideal_ladder

.subckt ideal_core vcm cm shift
bop outp 0 v=v(vcm) + v(cm) + 0.15
bon outn 0 v=v(vcm) + v(cm) - 0.15
xsub shift ideal_ladder
.ends ideal_core
xdut vcm_src cm shift ideal_core

* supply and references, each loaded by a known current over the averaging window and by busy_ua
* outside it. the window's current runs a cycle past both its edges, where the bench's rounding falls
vlp_window lp_window 0 pwl(0 0 {tedge+1219*tclk-0.5n} 0 {tedge+1219*tclk+0.5n} 1
+ {tedge+9221*tclk-0.5n} 1 {tedge+9221*tclk+0.5n} 0)
vvdd vdd 0 {vdd}
bivdd vdd 0 i=1u*({busy_ua} + ({vdd_lp_ua} - {busy_ua})*v(lp_window))
vrefp refp_src 0 1.2453125
birefp refp_src 0 i=1u*({busy_ua} + ({refp_lp_ua} - {busy_ua})*v(lp_window))
vrefn refn_src 0 0.3546875
birefn refn_src 0 i=1u*({busy_ua} + ({refn_lp_ua} - {busy_ua})*v(lp_window))
vladp ladp_src 0 1.2453125
biladp ladp_src 0 i=1u*({busy_ua} + ({ladp_lp_ua} - {busy_ua})*v(lp_window))
vladn ladn_src 0 0.3546875
biladn ladn_src 0 i=1u*({busy_ua} + ({ladn_lp_ua} - {busy_ua})*v(lp_window))
vvcm vcm_src 0 0.8
bivcm vcm_src 0 i=1u*({busy_ua} + ({vcm_lp_ua} - {busy_ua})*v(lp_window))
vvcmi vcmi_src 0 0.4
bivcmi vcmi_src 0 i=1u*({busy_ua} + ({vcmi_lp_ua} - {busy_ua})*v(lp_window))

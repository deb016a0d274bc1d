biera convert at 20 ks/s: eight dc inputs and zero at 20 ks/s between conversions at 200 ks/s
.include spice/biera_analog.spice
.include benches/biera_logic.inc

.options klu
* the sleeping amplifier leaves nodes held only by leakage, and at typical one idle stretch ended in
* a step too small to take; 1 tohm from every node to ground, 1 pa a volt, steadies the matrix
.options rshunt=1e12

* 20 mhz sine clock with a breakpoint after each rising crossing, as in the convert deck
.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.csparam tclk={tclk}
.csparam tedge={tedge}
vclk clk 0 sin({vdd/2} {vdd/2} 20meg 0 0 -90)
vmark mark 0 pwl({tedge+0.1n} 0 {tedge+0.1n+tclk} 0) r={tedge+0.1n}
rmark mark 0 1meg

* conversions 0 and 1 start on edges 20 and 120 at 200 ks/s. lp rises in conversion 1, so 2 to 10
* start 1000 cycles apart from edge 1120, and falls in 10, so 11 follows at once at 200 ks/s. each
* input steps to the next level 2 us after its sampling instant
.param vicm=0.8
.param tchange=2u
.param tramp=1n
.param vd0=0 vd1=0.5 vd2=0 vd3=0.95 vd4=-0.95 vd5=0.7125 vd6=-0.7125 vd7=0.475 vd8=-0.475 vd9=0.2375 vd10=-0.2375 vd11=-0.3
.param ts0={tedge+70*tclk+tchange} ts1={tedge+170*tclk+tchange} ts2={tedge+1170*tclk+tchange} ts3={tedge+2170*tclk+tchange}
.param ts4={tedge+3170*tclk+tchange} ts5={tedge+4170*tclk+tchange} ts6={tedge+5170*tclk+tchange} ts7={tedge+6170*tclk+tchange}
.param ts8={tedge+7170*tclk+tchange} ts9={tedge+8170*tclk+tchange} ts10={tedge+9170*tclk+tchange}
vsrcp srcp 0 pwl(0 {vicm+vd0/2}
+ {ts0} {vicm+vd0/2} {ts0+tramp} {vicm+vd1/2}
+ {ts1} {vicm+vd1/2} {ts1+tramp} {vicm+vd2/2}
+ {ts2} {vicm+vd2/2} {ts2+tramp} {vicm+vd3/2}
+ {ts3} {vicm+vd3/2} {ts3+tramp} {vicm+vd4/2}
+ {ts4} {vicm+vd4/2} {ts4+tramp} {vicm+vd5/2}
+ {ts5} {vicm+vd5/2} {ts5+tramp} {vicm+vd6/2}
+ {ts6} {vicm+vd6/2} {ts6+tramp} {vicm+vd7/2}
+ {ts7} {vicm+vd7/2} {ts7+tramp} {vicm+vd8/2}
+ {ts8} {vicm+vd8/2} {ts8+tramp} {vicm+vd9/2}
+ {ts9} {vicm+vd9/2} {ts9+tramp} {vicm+vd10/2}
+ {ts10} {vicm+vd10/2} {ts10+tramp} {vicm+vd11/2})
vsrcn srcn 0 pwl(0 {vicm-vd0/2}
+ {ts0} {vicm-vd0/2} {ts0+tramp} {vicm-vd1/2}
+ {ts1} {vicm-vd1/2} {ts1+tramp} {vicm-vd2/2}
+ {ts2} {vicm-vd2/2} {ts2+tramp} {vicm-vd3/2}
+ {ts3} {vicm-vd3/2} {ts3+tramp} {vicm-vd4/2}
+ {ts4} {vicm-vd4/2} {ts4+tramp} {vicm-vd5/2}
+ {ts5} {vicm-vd5/2} {ts5+tramp} {vicm-vd6/2}
+ {ts6} {vicm-vd6/2} {ts6+tramp} {vicm-vd7/2}
+ {ts7} {vicm-vd7/2} {ts7+tramp} {vicm-vd8/2}
+ {ts8} {vicm-vd8/2} {ts8+tramp} {vicm-vd9/2}
+ {ts9} {vicm-vd9/2} {ts9+tramp} {vicm-vd10/2}
+ {ts10} {vicm-vd10/2} {ts10+tramp} {vicm-vd11/2})
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* supply, and each reference through 50 ohm
vvdd vdd 0 {vdd}
vrefp refp_src 0 1.2453125
rrefp refp_src vrefp 50
vrefn refn_src 0 0.3546875
rrefn refn_src vrefn 50
vladp ladp_src 0 1.2453125
rladp ladp_src vladp 50
vladn ladn_src 0 0.3546875
rladn ladn_src vladn 50
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 0.4
rvcmi vcmi_src vcmi 50

* reset, then lp, changed 10 ns after an edge
vrst rst_n 0 pwl(0 0 980n 0 981n {vdd})
.param tlp_on={tedge+150*tclk+10n} tlp_off={tedge+9150*tclk+10n}
vlp lp 0 pwl(0 0 {tlp_on} 0 {tlp_on+1n} {vdd} {tlp_off} {vdd} {tlp_off+1n} 0)
ven en 0 {vdd}

xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe lp en amp_pd lad_pd
+ vdd 0 biera_logic

.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0 v(cmp4)=0 v(cmp5)=0 v(cmp6)=0

xdut vdd 0 vinp vinn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 amp_pd lad_pd
+ biera_analog

.control
set num_threads=1
save srcp srcn xdut.outp xdut.outn vcm_src xdut.xsub.t0 xdut.xsub.t3 xdut.xsub.t6
+ vdd refp_src refn_src ladp_src ladn_src vcm_src vcmi_src
+ vvdd#branch vrefp#branch vrefn#branch vladp#branch vladn#branch vvcm#branch vvcmi#branch
tran 1n 466700n 0 20n

* inputs at each sampling instant
let vin_d = v(srcp) - v(srcn)
let samp = vector(12)
let samp[0] = 70
let samp[1] = 170
let j = 2
while j < 11
  let samp[j] = 1170 + 1000*(j - 2)
  let j = j + 1
end
let samp[11] = 9270
let j = 0
while j < 12
  let t = tedge + samp[j]*tclk
  meas tran vin$&j find vin_d at=$&t
  let j = j + 1
end

* output common mode less vcm where the sub-adc samples the residues, and the outer and middle
* ladder taps 5 ns before the first strobe (edge 53), in every conversion. past 100 us a time
* written out by $& carries six digits, 0.5 ns, so no reading sits on an edge
let ocm_error = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm_src)
let j = 1
while j < 12
  let k = 2
  while k < 5
    let t = tedge + (samp[j] - 50 + 35 + 15*k)*tclk
    meas tran ocm{$&j}_{$&k} find ocm_error at=$&t
    let k = k + 1
  end
  let t = tedge + (samp[j] + 3)*tclk - 5n
  meas tran tap0_{$&j} find v(xdut.xsub.t0) at=$&t
  meas tran tap3_{$&j} find v(xdut.xsub.t3) at=$&t
  meas tran tap6_{$&j} find v(xdut.xsub.t6) at=$&t
  let j = j + 1
end

* power each source delivers over eight whole 20 ks/s frames, from the end of conversion 2 to the
* end of conversion 10
let w_vdd = -v(vdd)*vvdd#branch
let w_refp = -v(refp_src)*vrefp#branch
let w_refn = -v(refn_src)*vrefn#branch
let w_ladp = -v(ladp_src)*vladp#branch
let w_ladn = -v(ladn_src)*vladn#branch
let w_vcm = -v(vcm_src)*vvcm#branch
let w_vcmi = -v(vcmi_src)*vvcmi#branch
let tlp0 = tedge + 1220*tclk
let tlp1 = tedge + 9220*tclk
foreach source vdd refp refn ladp ladn vcm vcmi
  meas tran p_lp_$source avg w_$source from=$&tlp0 to=$&tlp1
end
.endc
.end

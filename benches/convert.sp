biera convert: 16 dc inputs and zero through the whole converter
.include spice/biera_analog.spice
.include benches/biera_logic.inc

* klu gives the same codes about a quarter faster
.options klu

* 20 mhz sine clock, squared by the sequencer's 0.81 v input
* a trapezoid's four corners a cycle each force a run of short steps, and the sine has none. vmark
* puts one breakpoint 0.1 ns after each rising crossing, so the edge does not move with the step
.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.csparam tclk={tclk}
.csparam tedge={tedge}
vclk clk 0 sin({vdd/2} {vdd/2} 20meg 0 0 -90)
vmark mark 0 pwl({tedge+0.1n} 0 {tedge+0.1n+tclk} 0) r={tedge+0.1n}
rmark mark 0 1meg

* inputs: a warm-up and a zero conversion, then 16 levels over +-0.95 v, largest swings first.
* each level is sampled at cycle 50 of its conversion and steps to the next tchange later
.param vicm=0.8
.param tchange=2u
.param tramp=1n
.param vd0=0 vd1=0 vd2=-0.95 vd3=0.95 vd4=-0.823333 vd5=0.823333
.param vd6=-0.696667 vd7=0.696667 vd8=-0.57 vd9=0.57 vd10=-0.443333 vd11=0.443333
.param vd12=-0.316667 vd13=0.316667 vd14=-0.19 vd15=0.19 vd16=-0.063333 vd17=0.063333
.param ts0={tedge+70*tclk+tchange} ts1={tedge+170*tclk+tchange} ts2={tedge+270*tclk+tchange} ts3={tedge+370*tclk+tchange}
.param ts4={tedge+470*tclk+tchange} ts5={tedge+570*tclk+tchange} ts6={tedge+670*tclk+tchange} ts7={tedge+770*tclk+tchange}
.param ts8={tedge+870*tclk+tchange} ts9={tedge+970*tclk+tchange} ts10={tedge+1070*tclk+tchange} ts11={tedge+1170*tclk+tchange}
.param ts12={tedge+1270*tclk+tchange} ts13={tedge+1370*tclk+tchange} ts14={tedge+1470*tclk+tchange} ts15={tedge+1570*tclk+tchange}
.param ts16={tedge+1670*tclk+tchange}
vsrcp srcp 0 pwl(0 {vicm+vd0/2} {ts0} {vicm+vd0/2} {ts0+tramp} {vicm+vd1/2}
+ {ts1} {vicm+vd1/2} {ts1+tramp} {vicm+vd2/2} {ts2} {vicm+vd2/2} {ts2+tramp} {vicm+vd3/2}
+ {ts3} {vicm+vd3/2} {ts3+tramp} {vicm+vd4/2} {ts4} {vicm+vd4/2} {ts4+tramp} {vicm+vd5/2}
+ {ts5} {vicm+vd5/2} {ts5+tramp} {vicm+vd6/2} {ts6} {vicm+vd6/2} {ts6+tramp} {vicm+vd7/2}
+ {ts7} {vicm+vd7/2} {ts7+tramp} {vicm+vd8/2} {ts8} {vicm+vd8/2} {ts8+tramp} {vicm+vd9/2}
+ {ts9} {vicm+vd9/2} {ts9+tramp} {vicm+vd10/2} {ts10} {vicm+vd10/2} {ts10+tramp} {vicm+vd11/2}
+ {ts11} {vicm+vd11/2} {ts11+tramp} {vicm+vd12/2} {ts12} {vicm+vd12/2} {ts12+tramp} {vicm+vd13/2}
+ {ts13} {vicm+vd13/2} {ts13+tramp} {vicm+vd14/2} {ts14} {vicm+vd14/2} {ts14+tramp} {vicm+vd15/2}
+ {ts15} {vicm+vd15/2} {ts15+tramp} {vicm+vd16/2} {ts16} {vicm+vd16/2} {ts16+tramp} {vicm+vd17/2})
vsrcn srcn 0 pwl(0 {vicm-vd0/2} {ts0} {vicm-vd0/2} {ts0+tramp} {vicm-vd1/2}
+ {ts1} {vicm-vd1/2} {ts1+tramp} {vicm-vd2/2} {ts2} {vicm-vd2/2} {ts2+tramp} {vicm-vd3/2}
+ {ts3} {vicm-vd3/2} {ts3+tramp} {vicm-vd4/2} {ts4} {vicm-vd4/2} {ts4+tramp} {vicm-vd5/2}
+ {ts5} {vicm-vd5/2} {ts5+tramp} {vicm-vd6/2} {ts6} {vicm-vd6/2} {ts6+tramp} {vicm-vd7/2}
+ {ts7} {vicm-vd7/2} {ts7+tramp} {vicm-vd8/2} {ts8} {vicm-vd8/2} {ts8+tramp} {vicm-vd9/2}
+ {ts9} {vicm-vd9/2} {ts9+tramp} {vicm-vd10/2} {ts10} {vicm-vd10/2} {ts10+tramp} {vicm-vd11/2}
+ {ts11} {vicm-vd11/2} {ts11+tramp} {vicm-vd12/2} {ts12} {vicm-vd12/2} {ts12+tramp} {vicm-vd13/2}
+ {ts13} {vicm-vd13/2} {ts13+tramp} {vicm-vd14/2} {ts14} {vicm-vd14/2} {ts14+tramp} {vicm-vd15/2}
+ {ts15} {vicm-vd15/2} {ts15+tramp} {vicm-vd16/2} {ts16} {vicm-vd16/2} {ts16+tramp} {vicm-vd17/2})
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

* reset released before the edge that starts conversion 0
vrst rst_n 0 pwl(0 0 980n 0 981n {vdd})

* 200 ks/s, enabled
vlp lp 0 0
ven en 0 {vdd}

xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe lp en amp_pd lad_pd
+ vdd 0 biera_logic

* comparator latches start low rather than at their mid-rail balance point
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
save srcp srcn vinp vinn vrefp vrefn xdut.outp xdut.outn cmp0 cmp3 cmp6 strobe
+ vdd refp_src refn_src ladp_src ladn_src vcm_src vcmi_src
+ vvdd#branch vrefp#branch vrefn#branch vladp#branch vladn#branch vvcm#branch vvcmi#branch
* the maximum step is set, because an unset one follows the print step
tran 1n 91200n 0 20n

* inputs at each sampling instant, read by the post script
let vin_d = v(srcp) - v(srcn)
let j = 0
while j < 18
  let t = tedge + (70 + 100*j)*tclk
  meas tran vin$&j find vin_d at=$&t
  let j = j + 1
end

* output common mode less vcm where the sub-adc samples the residues (cycles 65, 80 and 95),
* and the reference span that the dac delivers there behind its 50 ohm
let ocm_error = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm_src)
let span = v(vrefp) - v(vrefn)
let span_sum = 0
let j = 1
while j < 18
  let k = 2
  while k < 5
    let t = tedge + (20 + 100*j + 35 + 15*k)*tclk
    meas tran ocm{$&j}_{$&k} find ocm_error at=$&t
    meas tran span{$&j}_{$&k} find span at=$&t
    let span_sum = span_sum + span{$&j}_{$&k}
    let k = k + 1
  end
  let j = j + 1
end
let span_v = span_sum/51
print span_v

* power each source delivers, averaged over every conversion but the warm-up
let w_vdd = -v(vdd)*vvdd#branch
let w_refp = -v(refp_src)*vrefp#branch
let w_refn = -v(refn_src)*vrefn#branch
let w_ladp = -v(ladp_src)*vladp#branch
let w_ladn = -v(ladn_src)*vladn#branch
let w_vcm = -v(vcm_src)*vvcm#branch
let w_vcmi = -v(vcmi_src)*vvcmi#branch
meas tran p_vdd avg w_vdd from=6u to=91000n
meas tran p_refp avg w_refp from=6u to=91000n
meas tran p_refn avg w_refn from=6u to=91000n
meas tran p_ladp avg w_ladp from=6u to=91000n
meas tran p_ladn avg w_ladn from=6u to=91000n
meas tran p_vcm avg w_vcm from=6u to=91000n
meas tran p_vcmi avg w_vcmi from=6u to=91000n
.endc
.end

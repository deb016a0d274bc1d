biera convert: 16 dc inputs and zero through the whole converter
.include spice/biera_analog.spice
.include benches/biera_logic.inc

* klu gives the same codes about a quarter faster
.options klu

* inputs: a warm-up and a zero conversion, then 16 levels over +-0.95 v, largest swings first
.param vicm=0.8
.param vd0=0 vd1=0 vd2=-0.95 vd3=0.95 vd4=-0.823333 vd5=0.823333
.param vd6=-0.696667 vd7=0.696667 vd8=-0.57 vd9=0.57 vd10=-0.443333 vd11=0.443333
.param vd12=-0.316667 vd13=0.316667 vd14=-0.19 vd15=0.19 vd16=-0.063333 vd17=0.063333
vsrcp srcp 0 pwl(0 {vicm+vd0/2} 5500n {vicm+vd0/2} 5501n {vicm+vd1/2}
+ 10500n {vicm+vd1/2} 10501n {vicm+vd2/2} 15500n {vicm+vd2/2} 15501n {vicm+vd3/2}
+ 20500n {vicm+vd3/2} 20501n {vicm+vd4/2} 25500n {vicm+vd4/2} 25501n {vicm+vd5/2}
+ 30500n {vicm+vd5/2} 30501n {vicm+vd6/2} 35500n {vicm+vd6/2} 35501n {vicm+vd7/2}
+ 40500n {vicm+vd7/2} 40501n {vicm+vd8/2} 45500n {vicm+vd8/2} 45501n {vicm+vd9/2}
+ 50500n {vicm+vd9/2} 50501n {vicm+vd10/2} 55500n {vicm+vd10/2} 55501n {vicm+vd11/2}
+ 60500n {vicm+vd11/2} 60501n {vicm+vd12/2} 65500n {vicm+vd12/2} 65501n {vicm+vd13/2}
+ 70500n {vicm+vd13/2} 70501n {vicm+vd14/2} 75500n {vicm+vd14/2} 75501n {vicm+vd15/2}
+ 80500n {vicm+vd15/2} 80501n {vicm+vd16/2} 85500n {vicm+vd16/2} 85501n {vicm+vd17/2})
vsrcn srcn 0 pwl(0 {vicm-vd0/2} 5500n {vicm-vd0/2} 5501n {vicm-vd1/2}
+ 10500n {vicm-vd1/2} 10501n {vicm-vd2/2} 15500n {vicm-vd2/2} 15501n {vicm-vd3/2}
+ 20500n {vicm-vd3/2} 20501n {vicm-vd4/2} 25500n {vicm-vd4/2} 25501n {vicm-vd5/2}
+ 30500n {vicm-vd5/2} 30501n {vicm-vd6/2} 35500n {vicm-vd6/2} 35501n {vicm-vd7/2}
+ 40500n {vicm-vd7/2} 40501n {vicm-vd8/2} 45500n {vicm-vd8/2} 45501n {vicm-vd9/2}
+ 50500n {vicm-vd9/2} 50501n {vicm-vd10/2} 55500n {vicm-vd10/2} 55501n {vicm-vd11/2}
+ 60500n {vicm-vd11/2} 60501n {vicm-vd12/2} 65500n {vicm-vd12/2} 65501n {vicm-vd13/2}
+ 70500n {vicm-vd13/2} 70501n {vicm-vd14/2} 75500n {vicm-vd14/2} 75501n {vicm-vd15/2}
+ 80500n {vicm-vd15/2} 80501n {vicm-vd16/2} 85500n {vicm-vd16/2} 85501n {vicm-vd17/2})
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

* 20 mhz clock with 1 ns edges; reset released before the edge that starts conversion 0
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 980n 0 981n {vdd})

xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid
+ est0 est1 est2 est3 est4 est5 est6 est7 est8 est9 est10 est11 est12 est13 est14 est15
+ vdd 0 biera_logic

* comparator latches start low rather than at their mid-rail balance point
.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0 v(cmp4)=0 v(cmp5)=0 v(cmp6)=0

xdut vdd 0 vinp vinn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ biera_analog

.control
set num_threads=1
save srcp srcn vinp vinn xdut.outp xdut.outn cmp0 cmp3 cmp6 strobe
+ vdd refp_src refn_src ladp_src ladn_src vcm_src vcmi_src
+ vvdd#branch vrefp#branch vrefn#branch vladp#branch vladn#branch vvcm#branch vvcmi#branch
* the maximum step is set, because an unset one follows the print step
tran 1n 91200n 0 1n

* inputs at each sampling instant, read by the post script
let vin_d = v(srcp) - v(srcn)
meas tran vin0 find vin_d at=3500n
meas tran vin1 find vin_d at=8500n
meas tran vin2 find vin_d at=13500n
meas tran vin3 find vin_d at=18500n
meas tran vin4 find vin_d at=23500n
meas tran vin5 find vin_d at=28500n
meas tran vin6 find vin_d at=33500n
meas tran vin7 find vin_d at=38500n
meas tran vin8 find vin_d at=43500n
meas tran vin9 find vin_d at=48500n
meas tran vin10 find vin_d at=53500n
meas tran vin11 find vin_d at=58500n
meas tran vin12 find vin_d at=63500n
meas tran vin13 find vin_d at=68500n
meas tran vin14 find vin_d at=73500n
meas tran vin15 find vin_d at=78500n
meas tran vin16 find vin_d at=83500n
meas tran vin17 find vin_d at=88500n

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

* biera overrange recovery: one conversion at vfirst, then one at vnext
.include spice/biera_analog.spice
.include benches/biera_logic.inc

.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.param tfirst={tedge+tclk}
.param vcmin=0.8

* conversion 0 samples vfirst at edge 50, conversion 1 samples vnext at edge 150. the input moves
* at edge 70, while no capacitor is on it, and the run ends just after the first residue of conversion 1
.param vfirst=1.5
.param vnext=0.2
.param tswitch={tfirst+70*tclk}
.param tstop={tfirst+165*tclk+2n}
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tstop={tstop}

* supplies and references
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 1.2453125
vrefn_src vrefn_s 0 0.3546875
vladp_src vladp_s 0 1.2453125
vladn_src vladn_s 0 0.3546875
vcm_src vcm_s 0 0.8
vcmi_src vcmi_s 0 0.4
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rladp vladp_s vladp 50
rladn vladn_s vladn 50
rcm vcm_s vcm 50
rcmi vcmi_s vcmi 50

* 20 mhz sine clock, squared by the sequencer's 0.81 v input, as in the convert bench
* the first crossing comes before the reset is released and is not counted. vmark puts one
* breakpoint 0.1 ns after each rising crossing
vclk clk 0 sin({vdd/2} {vdd/2} 20meg 0 0 -90)
vmark mark 0 pwl({tedge+0.1n} 0 {tedge+0.1n+tclk} 0) r={tedge+0.1n}
rmark mark 0 1meg

vrst rst_n 0 pwl(0 0 30n 0 31n {vdd})

* 200 ks/s, enabled
vlp lp 0 0
ven en 0 {vdd}

* input through 1 kohm a side, each side inside the rails up to 1.6 v differential
vinp_src vinp_s 0 pwl(0 {vcmin+vfirst/2} {tswitch} {vcmin+vfirst/2} {tswitch+10n} {vcmin+vnext/2})
vinn_src vinn_s 0 pwl(0 {vcmin-vfirst/2} {tswitch} {vcmin-vfirst/2} {tswitch+10n} {vcmin-vnext/2})
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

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

.option klu

.control
set num_threads=1
save xdut.outp xdut.outn xdut.xmdac.ota_inp xdut.xmdac.ota_inn xdut.xmdac.xota.vcmfb vcm
tran 5n $&tstop 0 20n

* first residue and output common mode of conversion 1 at edge 165, where the sub-adc samples it
let vd = v(xdut.outp) - v(xdut.outn)
let ocm = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm)
let tresidue = tfirst + 165*tclk
meas tran residue_v find vd at=$&tresidue
meas tran cm_error_v find ocm at=$&tresidue

* what conversion 0 leaves behind: the output common mode at its sub-adc instants, and the lowest
* cmfb gate over its gaps
let k = 0
while k < 3
  let t = tfirst + (65 + 15*k)*tclk
  meas tran first_cm{$&k}_v find ocm at=$&t
  let k = k + 1
end
let tgaps = tfirst + 66*tclk
let tend = tfirst + 100*tclk
meas tran vcmfb_min_v min v(xdut.xmdac.xota.vcmfb) from=$&tgaps to=$&tend

* amplifier input and output common mode in the first gap share, with the outputs shorted
let vin_diff = v(xdut.xmdac.ota_inp) - v(xdut.xmdac.ota_inn)
let tshare = tfirst + 68*tclk - 1n
meas tran gap_input_v find vin_diff at=$&tshare
meas tran gap_cm_v find ocm at=$&tshare
.endc
.end

* biera residue offsets of arrays A and B through the real sequence
.include spice/biera_analog.spice
.include benches/biera_logic.inc

.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.param tfirst={tedge+tclk}

* four comparators fired at decisions 1 and 2 (+125 mv each), and an input that puts the first
* residue near +125 mv and the second near zero, so that each array's offset stands alone
.param vind={0.125+0.125/5.7}
.param vcmin=0.8
.param tstop={tfirst+80*tclk+2n}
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

* 20 mhz sine clock, one breakpoint 0.1 ns after each rising crossing, as in the convert bench
vclk clk 0 sin({vdd/2} {vdd/2} 20meg 0 0 -90)
vmark mark 0 pwl({tedge+0.1n} 0 {tedge+0.1n+tclk} 0) r={tedge+0.1n}
rmark mark 0 1meg

vrst rst_n 0 pwl(0 0 30n 0 31n {vdd})

* 200 ks/s, enabled
vlp lp 0 0
ven en 0 {vdd}

* decisions
vcmp0 cmp0 0 {vdd}
vcmp1 cmp1 0 {vdd}
vcmp2 cmp2 0 {vdd}
vcmp3 cmp3 0 {vdd}
vcmp4 cmp4 0 0
vcmp5 cmp5 0 0
vcmp6 cmp6 0 0

vinp_src vinp_s 0 {vcmin+vind/2}
vinn_src vinn_s 0 {vcmin-vind/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sequencer
xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe lp en amp_pd lad_pd
+ vdd 0 biera_logic

* device under test wired as in the converter, the sub-adc loading the outputs
* its strobe is held low as in the gain bench, because the decisions are forced
.nodeset v(sub0)=0 v(sub1)=0 v(sub2)=0 v(sub3)=0 v(sub4)=0 v(sub5)=0 v(sub6)=0
xdut vdd 0 vinp vinn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap 0
+ sub0 sub1 sub2 sub3 sub4 sub5 sub6 amp_pd lad_pd
+ biera_analog

.option klu

.control
set num_threads=1
save vinp vinn vrefp vrefn xdut.outp xdut.outn
tran 5n $&tstop 0 20n

let tclk = 50e-9
let vin_d = v(vinp) - v(vinn)
let vd = v(xdut.outp) - v(xdut.outn)
let span = v(vrefp) - v(vrefn)

* input at the sampling edge s1, residues at the edges that sample them (s2 and s3)
let t1 = tfirst + 50*tclk
let t2 = tfirst + 65*tclk
let t3 = tfirst + 80*tclk
meas tran offset_input_v find vin_d at=$&t1
meas tran offset_r1_v find vd at=$&t2
meas tran offset_r2_v find vd at=$&t3
meas tran span_s2 find span at=$&t2
meas tran span_s3 find span at=$&t3
let dac_span_v = (span_s2 + span_s3)/2
print dac_span_v
.endc
.end

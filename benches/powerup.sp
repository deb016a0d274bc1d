biera powerup: supply ramp with reset held, then three conversions of a dc input
.include spice/biera_analog.spice
.include benches/biera_logic.inc

.options klu

* supply ramp, reset released at its end
* steady=1 holds every source at its end value from t=0, for the reference codes
.param tpower=10u
.param steady=0
.csparam tpower={tpower}
.csparam steady={steady}

* 20 mhz sine clock whose amplitude follows the supply, as the host's clock buffer would.
* the sequencer's input bridge stays at 0.81 v, so the clock reaches it only above that supply.
* vmark puts a breakpoint 0.1 ns after each rising crossing at the full supply
.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.csparam tclk={tclk}
.csparam tedge={tedge}
bclk clk 0 v=v(vdd)*(0.5-0.5*cos(6.283185307*time/{tclk}))
vmark mark 0 pwl({tedge+0.1n} 0 {tedge+0.1n+tclk} 0) r={tedge+0.1n}
rmark mark 0 1meg

* dc input, through 1 kohm a side. both sides ramp with the supply, so that neither is driven
* below ground while the supply is low
.param vicm=0.8
.param vdiff=0
vsrcp srcp 0 pwl(0 {steady*(vicm+vdiff/2)} {tpower} {vicm+vdiff/2})
vsrcn srcn 0 pwl(0 {steady*(vicm-vdiff/2)} {tpower} {vicm-vdiff/2})
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* supply, and each reference through 50 ohm. the references ramp with the supply because the
* platform's reference generator runs from it
vvdd vdd 0 pwl(0 {steady*vdd} {tpower} {vdd})
vrefp refp_src 0 pwl(0 {steady*1.2453125} {tpower} 1.2453125)
rrefp refp_src vrefp 50
vrefn refn_src 0 pwl(0 {steady*0.3546875} {tpower} 0.3546875)
rrefn refn_src vrefn 50
vladp ladp_src 0 pwl(0 {steady*1.2453125} {tpower} 1.2453125)
rladp ladp_src vladp 50
vladn ladn_src 0 pwl(0 {steady*0.3546875} {tpower} 0.3546875)
rladn ladn_src vladn 50
vvcm vcm_src 0 pwl(0 {steady*0.8} {tpower} 0.8)
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 pwl(0 {steady*0.4} {tpower} 0.4)
rvcmi vcmi_src vcmi 50

* reset held through the ramp
vrst rst_n 0 pwl(0 0 {tpower} 0 {tpower+1n} {vdd})

* 200 ks/s, enabled
vlp lp 0 0
ven en 0 {vdd}

* the output bridges hold their high level at the corner's supply during the ramp. every phase
* control lands on the gate of a standard-cell driver on vdd, which sees the same logic level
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
save vdd vinp vinn vcm_src xdut.outp xdut.outn xdut.ibias cm_share cm_charge rst_n
+ @m.xdut.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[id]

* conversion 2's code shows on the edge after cycle 0 of conversion 3
let release = tpower
let tstop = tedge + (tpower/tclk + 302)*tclk
tran 1n $&tstop 0 20n

let release_us = release*1e6
print release_us

* bias current into the amplifier, settled value from the last two conversions
let ibias_amp = abs(@m.xdut.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[id])
let tsettle = tstop - 10e-6
meas tran ibias_final avg ibias_amp from=$&tsettle to=$&tstop
let ibias_ua = ibias_final*1e6
meas tran ibias_release find ibias_amp at=$&release
let ibias_release_pct = 100*ibias_release/ibias_final
print ibias_ua ibias_release_pct

* on a steady supply the bias is up from the operating point, so nothing crosses
if steady = 0
  let ibias_ready = 0.9*ibias_final
  meas tran bias_ready when ibias_amp=$&ibias_ready rise=1
  let bias_ready_us = bias_ready*1e6
  print bias_ready_us
end

* output common mode less vcm where the sub-adc samples the residues (cycles 65, 80 and 95)
let ocm_error = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm_src)
let first = tpower/tclk
let j = 0
while j < 3
  let k = 2
  while k < 5
    let t = tedge + (first + 100*j + 35 + 15*k)*tclk
    meas tran ocm{$&j}_{$&k} find ocm_error at=$&t
    let k = k + 1
  end
  let j = j + 1
end
.endc
.end

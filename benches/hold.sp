* biera hold time: the input steps full scale a few ns after the sampling edge
.include spice/biera_analog.spice
.include benches/biera_logic.inc

.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.param tfirst={tedge+tclk}
.param vcmin=0.8

* +0.95 v sampled at edge 50 of the first conversion. the stepped copy moves to -0.95 v thold after
* that edge, in 1 ns, and both are judged at the first residue (edge 65) and at the comparator gates
* just before the first strobe (edge 53)
.param vhigh=0.95
.param thold=5n
.param tsample={tfirst+50*tclk}
.param tstop={tfirst+65*tclk+2n}
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam vhigh={vhigh}
.csparam tsample={tsample}
.csparam vhalf={vdd/2}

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

* inputs through 1 kohm a side
vheldp heldp_s 0 {vcmin+vhigh/2}
vheldn heldn_s 0 {vcmin-vhigh/2}
rheldp heldp_s heldp 1k
rheldn heldn_s heldn 1k
vstepp stepp_s 0 pwl(0 {vcmin+vhigh/2} {tsample+thold} {vcmin+vhigh/2} {tsample+thold+1n} {vcmin-vhigh/2})
vstepn stepn_s 0 pwl(0 {vcmin-vhigh/2} {tsample+thold} {vcmin-vhigh/2} {tsample+thold+1n} {vcmin+vhigh/2})
rstepp stepp_s stepp 1k
rstepn stepn_s stepn 1k

* one sequencer for both copies, decided by the held copy, so that both amplify with one dac level
xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe lp en amp_pd lad_pd
+ vdd 0 biera_logic

* comparator latches start low rather than at their mid-rail balance point
.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0 v(cmp4)=0 v(cmp5)=0 v(cmp6)=0
.nodeset v(sub0)=0 v(sub1)=0 v(sub2)=0 v(sub3)=0 v(sub4)=0 v(sub5)=0 v(sub6)=0

xheld vdd 0 heldp heldn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 amp_pd lad_pd
+ biera_analog

xstep vdd 0 stepp stepn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe
+ sub0 sub1 sub2 sub3 sub4 sub5 sub6 amp_pd lad_pd
+ biera_analog

.option klu

.control
set num_threads=1
save xheld.outp xheld.outn xstep.outp xstep.outn
+ xheld.xsub.xcmp0.gp xheld.xsub.xcmp0.gn xheld.xsub.xcmp6.gp xheld.xsub.xcmp6.gn
+ xstep.xsub.xcmp6.gp xstep.xsub.xcmp6.gn
+ xheld.xmdac.a_top_on xheld.xmdac.a_vin_on xheld.xsub.c_gate_en xheld.xsub.c_sig_en xheld.xsub.mux_in_en
tran 5n $&tstop 0 20n

* switch gates through half the supply after the sampling edge: the top plates and comparator gates
* take the sample, and the input switches let go of it later
let tlook = tsample - 5n
meas tran top_open when v(xheld.xmdac.a_top_on)=$&vhalf fall=1 td=$&tlook
meas tran gate_open when v(xheld.xsub.c_gate_en)=$&vhalf fall=1 td=$&tlook
meas tran vin_open when v(xheld.xmdac.a_vin_on)=$&vhalf fall=1 td=$&tlook
meas tran mux_open when v(xheld.xsub.mux_in_en)=$&vhalf fall=1 td=$&tlook
meas tran sig_open when v(xheld.xsub.c_sig_en)=$&vhalf fall=1 td=$&tlook
let sampled = vector(2)
let sampled[0] = top_open
let sampled[1] = gate_open
let released = vector(3)
let released[0] = vin_open
let released[1] = mux_open
let released[2] = sig_open
let aperture_delay_ns = 1e9*(vecmax(sampled) - tsample)
let release_delay_ns = 1e9*(vecmax(released) - tsample)
print aperture_delay_ns release_delay_ns

* first residue at edge 65, and the latch inputs 1 ns before the first strobe (edge 53)
let tresidue = tfirst + 65*tclk
let tgate = tfirst + 53*tclk - 1n
let vd_held = v(xheld.outp) - v(xheld.outn)
let vd_step = v(xstep.outp) - v(xstep.outn)
let g0_held = v(xheld.xsub.xcmp0.gp) - v(xheld.xsub.xcmp0.gn)
let g6_held = v(xheld.xsub.xcmp6.gp) - v(xheld.xsub.xcmp6.gn)
let g6_step = v(xstep.xsub.xcmp6.gp) - v(xstep.xsub.xcmp6.gn)
meas tran held_residue_v find vd_held at=$&tresidue
meas tran step_residue_v find vd_step at=$&tresidue
meas tran gate0_held find g0_held at=$&tgate
meas tran gate6_held find g6_held at=$&tgate
meas tran gate6_step find g6_step at=$&tgate

* the residue of the held copy must be its own, 5.70 (vhigh - 0.875 v), or nothing is judged
let expected = 5.7*(vhigh - 0.875)
let hold_error_lsb = (step_residue_v - held_residue_v)/5.7/(2/1024)
if abs(held_residue_v - expected) < 0.1
  print held_residue_v step_residue_v hold_error_lsb
else
  print held_residue_v expected
  echo no figure: the held copy did not amplify its own residue
end

* latch input per volt of input, from comparators 0 and 6 of the held copy 1.5 v of threshold apart
let divider = (gate0_held - gate6_held)/1.5
let subadc_hold_error_mv = 1000*(gate6_step - gate6_held)/divider
if abs(divider) > 0.3
  print divider subadc_hold_error_mv
else
  print divider
  echo no figure: the comparator gates of the held copy did not follow the input
end
.endc
.end

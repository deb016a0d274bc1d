biera standby: the converter held off by en for 100 ms, controls at the sequencer's off levels

.include spice/biera_analog.spice

* supply, references and a zero input, as the convert deck has them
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
vsrcp srcp 0 0.8
vsrcn srcn 0 0.8
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* off levels: every control at cycle 0 of a track after a power-down (array a and the comparators
* track the input, the summing nodes sit at vcmi, the outputs are shorted, b is parked and the cmfb
* shares), with amplifier and ladder off and b's output switches open
vhigh high 0 {vdd}
xdut vdd 0 vinp vinn vrefp vrefn vladp vladn vcm vcmi
+ high high 0 high 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high 0 high 0 high high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high 0
+ high 0 high high 0 0
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 high high
+ biera_analog

* the operating point leaves every comparator's output latch balanced mid-rail, where it draws
* crowbar current, so 1 ma is drawn out of each output for the first 50 us and then left alone
.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0 v(cmp4)=0 v(cmp5)=0 v(cmp6)=0
ikick0 cmp0 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)
ikick1 cmp1 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)
ikick2 cmp2 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)
ikick3 cmp3 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)
ikick4 cmp4 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)
ikick5 cmp5 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)
ikick6 cmp6 0 pwl(0 0 10n 0 11n 1m 50u 1m 51u 0)

.control
set num_threads=1
save vdd refp_src refn_src ladp_src ladn_src vcm_src vcmi_src xdut.outp xdut.outn
+ vvdd#branch vrefp#branch vrefn#branch vladp#branch vladn#branch vvcm#branch vvcmi#branch
* leakage moves the floating nodes over milliseconds, so the run is long and its steps are large
tran 10u 100m 0 1m

let w_vdd = -v(vdd)*vvdd#branch
let w_refp = -v(refp_src)*vrefp#branch
let w_refn = -v(refn_src)*vrefn#branch
let w_ladp = -v(ladp_src)*vladp#branch
let w_ladn = -v(ladn_src)*vladn#branch
let w_vcm = -v(vcm_src)*vvcm#branch
let w_vcmi = -v(vcmi_src)*vvcmi#branch
foreach source vdd refp refn ladp ladn vcm vcmi
  meas tran p_$source avg w_$source from=90m to=100m
end

* supply and delivered reference power over the last 10 ms, a reference that sinks on average not
* credited, as in the convert bench; and the same at 1 and 10 ms
let standby_w = p_vdd + (p_refp + abs(p_refp))/2 + (p_refn + abs(p_refn))/2 + (p_ladp + abs(p_ladp))/2
+ + (p_ladn + abs(p_ladn))/2 + (p_vcm + abs(p_vcm))/2 + (p_vcmi + abs(p_vcmi))/2
let w_all = w_vdd + (w_refp + abs(w_refp))/2 + (w_refn + abs(w_refn))/2 + (w_ladp + abs(w_ladp))/2
+ + (w_ladn + abs(w_ladn))/2 + (w_vcm + abs(w_vcm))/2 + (w_vcmi + abs(w_vcmi))/2
meas tran standby_1ms_w find w_all at=1m
meas tran standby_10ms_w find w_all at=10m
let out_cm = (v(xdut.outp) + v(xdut.outn))/2
meas tran out_cm_v find out_cm at=100m
let standby_power_uw = standby_w*1e6
let standby_1ms_uw = standby_1ms_w*1e6
let standby_10ms_uw = standby_10ms_w*1e6
print standby_power_uw standby_1ms_uw standby_10ms_uw
.endc
.end

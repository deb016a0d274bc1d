* biera residue amplifier loop stability, amplify on A

.include spice/biera_ota.spice
.include spice/biera_caparray.spice
.include spice/biera_subadc.spice

* differential output at the operating point
.param vdset=0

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
vinp_src vinp_s 0 0.8
vinn_src vinn_s 0 0.8
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* amplifier split at its outputs, with the cmfb on the network side so that one probe breaks both common-mode paths
xamp vdd 0 ainp ainn aop aon ibias gate vref biera_ota_core
xcmfb vdd 0 outp outn vcm vref gate 0 vdd vdd 0 biera_ota_cmfb
xbias vdd 0 ibias 0 vdd biera_bias

* probe between the amplifier and the network
vdmp outp aop dc 0 ac 0.5
vdmn outn aon dc 0 ac -0.5
idmp 0 aop dc 0 ac 0
idmn 0 aon dc 0 ac 0

* dc operating point only: the inductors stand open above 1 hz and hold the charge state
* that the sampled feedback and the cmfb refresh would set
einp dcinp 0 vol='v(vcmi)-0.06*(v(outp)-v(outn)-vdset)'
einn dcinn 0 vol='v(vcmi)+0.06*(v(outp)-v(outn)-vdset)'
* held inside the rails: above vdd it would turn on the open cmfb switches and find a false state
egate dcgate 0 vol='max(0, min(v(vdd)-0.3, v(vref)+(v(aop)+v(aon))/2-v(vcm)))'
linp dcinp ainp 1e12
linn dcinn ainn 1e12
lgate dcgate gate 1e12

* arrays, switches and loads
.include benches/amplify_phase.inc

.control
set num_threads=1

* input-referred offset from the operating point, where the dc path closes the loop at a feedback factor of 0.12
op
let vos_mv = 120*(v(outp)-v(outn))
let out_cm_mv = 1000*((v(outp)+v(outn))/2-0.8)
print vos_mv out_cm_mv

* middlebrook double injection: voltage run, then current run, differential then common mode
ac dec 40 1 1g
let dm_v = -(v(aop)-v(aon))/(v(outp)-v(outn))
let gain = db((v(aop)-v(aon))/(v(ainp)-v(ainn)))
meas ac open_loop_gain_db find gain at=10
print open_loop_gain_db
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 0.5
alter @idmn[acmag] = -0.5
ac dec 40 1 1g
let dm_fwd = -(i(vdmp)-i(vdmn))
let dm_i = (1 - dm_fwd)/dm_fwd
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0
alter @vdmp[acmag] = 0.5
alter @vdmn[acmag] = 0.5
ac dec 40 1 1g
let cm_v = -(v(aop)+v(aon))/(v(outp)+v(outn))
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 0.5
alter @idmn[acmag] = 0.5
ac dec 40 1 1g
let cm_fwd = -(i(vdmp)+i(vdmn))
let cm_i = (1 - cm_fwd)/cm_fwd

let dm_loop = (ac1.dm_v*ac2.dm_i - 1)/(ac1.dm_v + ac2.dm_i + 2)
let cm_loop = (ac3.cm_v*ac4.cm_i - 1)/(ac3.cm_v + ac4.cm_i + 2)
let dm_db = db(dm_loop)
let cm_db = db(cm_loop)
let dm_ph = 180/pi*cph(dm_loop)
let cm_ph = 180/pi*cph(cm_loop)
meas ac dm_gain_db find dm_db at=10
meas ac dm_fc when dm_db=0
meas ac dm_phc find dm_ph when dm_db=0
meas ac cm_gain_db find cm_db at=10
meas ac cm_fc when cm_db=0
meas ac cm_phc find cm_ph when cm_db=0
* phase margin folded into (-180, 180] whatever multiple of 360 the unwrapped phase carries
let dm_phase_margin_deg = 180 + dm_phc
let cm_phase_margin_deg = 180 + cm_phc
while dm_phase_margin_deg > 180
  let dm_phase_margin_deg = dm_phase_margin_deg - 360
end
while dm_phase_margin_deg <= -180
  let dm_phase_margin_deg = dm_phase_margin_deg + 360
end
while cm_phase_margin_deg > 180
  let cm_phase_margin_deg = cm_phase_margin_deg - 360
end
while cm_phase_margin_deg <= -180
  let cm_phase_margin_deg = cm_phase_margin_deg + 360
end
let dm_crossover_mhz = dm_fc/1e6
let cm_crossover_mhz = cm_fc/1e6
print dm_phase_margin_deg cm_phase_margin_deg dm_crossover_mhz cm_crossover_mhz dm_gain_db cm_gain_db

* differential loop gain for the datasheet, real and imaginary parts
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt dm_loop

* open-loop gain again with the outputs 0.4 v either side of vcm
alterparam vdset=0.8
reset
op
let swing_vd_v = v(aop)-v(aon)
print swing_vd_v
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0
alter @vdmp[acmag] = 0.5
alter @vdmn[acmag] = -0.5
ac dec 10 1 100
let gain = db((v(aop)-v(aon))/(v(ainp)-v(ainn)))
meas ac open_loop_gain_swing_db find gain at=10
print open_loop_gain_swing_db
.endc
.end

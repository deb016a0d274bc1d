* ideal stability bench: an amplifier of two poles with its own differential and common-mode loops
* the differential loop has a gain of dm_gain cf/(cf + cs) and a unity-gain frequency of dm_fu, the
* common-mode loop cm_gain and cm_fu, and both share the output pole f2 of ro against co and the
* feedback capacitors. vos is in series with the positive input and cm with the common-mode sense.
* the output stage gain falls as 1 - (vd/vmax)^2 with the differential output vd, and dm_turns and
* cm_turns add that many turns of all-pass phase near 160 hz (lead when positive, lag when negative)
* the bench's own probe and dc hold lines complete the circuit

.param vdd=1.8 ro=10k gm2=1m rpole=1meg cf=1p cs=4p tau=1m

.subckt allpass in out params: on=0 lead=0
* lead puts the pole in the right half plane with a negative resistor
ebuf buf 0 in 0 1
rlp buf lp {lead ? -1k : 1k}
clp lp 0 {tau/1k}
bout out 0 v=v(in) + ({on})*(2*v(lp) - 2*v(in))
.ends allpass

vdd_src vdd 0 {vdd}
vref_src vref 0 0.6
vcm_src vcm 0 0.8
vcmi_src vcmi 0 0.4
rgate gate 0 1g

* differential path: first pole, all-pass phase, compressing output stage
bdm 0 xd i=({dm_gain/(gm2*ro*rpole)})*(v(ainp) - v(ainn) + ({vos}))
rxd xd 0 {rpole}
cxd xd 0 {dm_gain*cf/(cf+cs)/(6.283185307179586*rpole*dm_fu)}
xdm1 xd xd1 allpass on={abs(dm_turns) >= 1} lead={dm_turns > 0}
xdm2 xd1 xd2 allpass on={abs(dm_turns) >= 1} lead={dm_turns > 0}
xdm3 xd2 xd3 allpass on={abs(dm_turns) >= 2} lead={dm_turns > 0}
xdm4 xd3 xa allpass on={abs(dm_turns) >= 2} lead={dm_turns > 0}

* common-mode path sensing the network side
bcm 0 xc i=({cm_gain/(gm2*ro*rpole)})*((v(outp) + v(outn))/2 - v(vcm) - ({cm}))
rxc xc 0 {rpole}
cxc xc 0 {cm_gain/(6.283185307179586*rpole*cm_fu)}
xcm1 xc xc1 allpass on={abs(cm_turns) >= 1} lead={cm_turns > 0}
xcm2 xc1 xc2 allpass on={abs(cm_turns) >= 1} lead={cm_turns > 0}
xcm3 xc2 xc3 allpass on={abs(cm_turns) >= 2} lead={cm_turns > 0}
xcm4 xc3 xca allpass on={abs(cm_turns) >= 2} lead={cm_turns > 0}

* output stage
bop 0 aop i=({vmax/ro})*tanh(v(xa)/({vmax/(gm2*ro)}))/2 - ({gm2})*v(xca)
bon 0 aon i=-({vmax/ro})*tanh(v(xa)/({vmax/(gm2*ro)}))/2 - ({gm2})*v(xca)
rop aop vcm {ro}
ron aon vcm {ro}
cop aop 0 {1/(6.283185307179586*f2*ro) - cf*cs/(cf+cs)}
con aon 0 {1/(6.283185307179586*f2*ro) - cf*cs/(cf+cs)}

* capacitive feedback, beta = cf/(cf + cs)
cfp outp ainn {cf}
cfn outn ainp {cf}
csp ainp 0 {cs}
csn ainn 0 {cs}

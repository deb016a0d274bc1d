* biera residue amplifier noise, amplify on A

.include spice/biera_ota.spice
.include spice/biera_caparray.spice
.include spice/biera_subadc.spice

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

* amplifier and cmfb as in the stability bench, with vgain in series with one input for the noise gain
xamp vdd 0 amp_inp ainn outp outn ibias gate vref biera_ota_core
xcmfb vdd 0 outp outn vcm vref gate 0 vdd vdd 0 biera_ota_cmfb
xbias vdd 0 ibias 0 vdd biera_bias
vgain amp_inp ainp dc 0 ac 1

* dc operating point only: the inductors stand open above 1 hz and hold the charge state
* that the sampled feedback and the cmfb refresh would set
einp dcinp 0 vol='v(vcmi)-0.06*(v(outp)-v(outn))'
einn dcinn 0 vol='v(vcmi)+0.06*(v(outp)-v(outn))'
* held inside the rails: above vdd it would turn on the open cmfb switches and find a false state
egate dcgate 0 vol='max(0, min(v(vdd)-0.3, v(vref)+(v(outp)+v(outn))/2-v(vcm)))'
linp dcinp ainp 1e12
linn dcinn ainn 1e12
lgate dcgate gate 1e12

* arrays, switches and loads
.include benches/amplify_phase.inc

.control
set num_threads=1

* noise gain 1/beta, mid-band
ac lin 1 10k 10k
let noise_gain = abs(v(outp) - v(outn))

* differential output noise from 1 hz to 1 ghz, far past the closed-loop bandwidth of a few mhz,
* which is all that the next array samples. The deck keeps the default solver, because klu breaks .noise.
noise v(outp,outn) vgain dec 20 1 1g
setplot noise2
let amp_noise_out_uv = 1e6*onoise_total
let amp_noise_in_uv = amp_noise_out_uv/ac1.noise_gain
let amp_noise_gain = ac1.noise_gain
print amp_noise_gain amp_noise_out_uv amp_noise_in_uv
.endc
.end

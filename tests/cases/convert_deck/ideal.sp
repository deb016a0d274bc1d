* ideal convert deck: known inputs, output common modes, reference pins and source currents
* conversion j starts at t0. its input is vin_first + vin_step j at its sampling instant (cycle 50) and
* moves 1 mv a ns around it. the output common mode is cm_first + cm_step j + cm_instant (k - 2) at
* cycles 65, 80 and 95 (k = 2, 3, 4) and moves 0.1 mv a ns around them, so that a reading one cycle off
* is 50 mv or 5 mv out

.param vdd=1.8
.param vin_first=-0.3 vin_step=0.04 cm_first=0.002 cm_step=0.0005 cm_instant=-0.001
.param supply_ua=120 refp_ua=3 refn_ua=-2 ladp_ua=17 ladn_ua=-9 vcm_ua=0.5 vcmi_ua=-0.25
.param t0={tedge+20*tclk} period={100*tclk}

* conversion number, time into the conversion, and sub-adc sampling instant less 2
bconversion conversion 0 v=floor((time-{t0})/{period})
bphase phase 0 v=time-{t0}-{period}*v(conversion)
binstant instant 0 v=max(0, min(2, floor((v(phase)-57.5*{tclk})/(15*{tclk}))))

* input through 1 kohm, as the bench has it
bsrcp srcp 0 v={vicm} + ({vin_first} + {vin_step}*v(conversion) + 1e6*(v(phase)-50*{tclk}))/2
bsrcn srcn 0 v={vicm} - ({vin_first} + {vin_step}*v(conversion) + 1e6*(v(phase)-50*{tclk}))/2
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* supply and references, each loaded by a known current; the supply's start-up surge before 6 us
* lies outside the averaging window
vvdd vdd 0 {vdd}
ivdd vdd 0 pwl(0 1m 5u 1m 5.1u {supply_ua*1u})
vrefp refp_src 0 1.2453125
rrefp refp_src vrefp 50
irefp vrefp 0 {refp_ua*1u}
vrefn refn_src 0 0.3546875
rrefn refn_src vrefn 50
irefn vrefn 0 {refn_ua*1u}
vladp ladp_src 0 1.2453125
iladp ladp_src 0 {ladp_ua*1u}
vladn ladn_src 0 0.3546875
iladn ladn_src 0 {ladn_ua*1u}
vvcm vcm_src 0 0.8
ivcm vcm_src 0 {vcm_ua*1u}
vvcmi vcmi_src 0 0.4
ivcmi vcmi_src 0 {vcmi_ua*1u}

.subckt ideal_residue ref conversion phase instant
bop outp ref v=0.8 + {cm_first} + {cm_step}*v(conversion) + {cm_instant}*v(instant)
+ + 1e5*(v(phase)-(65+15*v(instant))*{tclk})
bon outn ref v=0.8 + {cm_first} + {cm_step}*v(conversion) + {cm_instant}*v(instant)
+ + 1e5*(v(phase)-(65+15*v(instant))*{tclk})
.ends ideal_residue
xdut 0 conversion phase instant ideal_residue

* saved nodes that the measurement does not read
rcmp0 cmp0 0 1k
rcmp3 cmp3 0 1k
rcmp6 cmp6 0 1k
rstrobe strobe 0 1k

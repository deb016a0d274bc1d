* biera residue amplifier settling, amplify on A

.include spice/biera_mdac.spice
.include spice/biera_subadc.spice

.param tc=50n
.param tb=-0.5u
.param vind={0.125+1/5.7}

* supplies, references, input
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
vinp_src vinp_s 0 {0.8+vind/2}
vinn_src vinn_s 0 {0.8-vind/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* track, sample at edge 50, decide, amplify from edge 55
* the cmfb gets 15 fast refreshes first, so that it starts from its converged state
va_vin a_vin 0 pwl(0 {vdd} {tb+51*tc} {vdd} {tb+51*tc+1n} {0})
va_top a_top 0 pwl(0 {vdd} {tb+50*tc} {vdd} {tb+50*tc+1n} {0})
va_cfr a_cfr 0 pwl(0 {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vamp_rst amp_rst 0 pwl(0 {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vout_short out_short 0 pwl(0 {vdd} {tb+55*tc} {vdd} {tb+55*tc+1n} {0})
va_amp a_amp 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
va_xv a_xv 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vcm_share cm_share 0 pwl(
+ 0 0 5n 0 6n {vdd} 45n {vdd} 46n 0 105n 0 106n {vdd} 145n {vdd}
+ 146n 0 205n 0 206n {vdd} 245n {vdd} 246n 0 305n 0 306n {vdd} 345n {vdd}
+ 346n 0 405n 0 406n {vdd} 445n {vdd} 446n 0 505n 0 506n {vdd} 545n {vdd}
+ 546n 0 605n 0 606n {vdd} 645n {vdd} 646n 0 705n 0 706n {vdd} 745n {vdd}
+ 746n 0 805n 0 806n {vdd} 845n {vdd} 846n 0 905n 0 906n {vdd} 945n {vdd}
+ 946n 0 1005n 0 1006n {vdd} 1045n {vdd} 1046n 0 1105n 0 1106n {vdd} 1145n {vdd}
+ 1146n 0 1205n 0 1206n {vdd} 1245n {vdd} 1246n 0 1305n 0 1306n {vdd} 1345n {vdd}
+ 1346n 0 1405n 0 1406n {vdd} 1445n {vdd} 1446n 0 {tb+40*tc} 0 {tb+40*tc+1n} {vdd} {tb+49*tc} {vdd}
+ {tb+49*tc+1n} 0 {tb+52*tc} 0 {tb+52*tc+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} 0
+ )
vcm_charge cm_charge 0 pwl(
+ 0 0 55n 0 56n {vdd} 95n {vdd} 96n 0 155n 0 156n {vdd} 195n {vdd}
+ 196n 0 255n 0 256n {vdd} 295n {vdd} 296n 0 355n 0 356n {vdd} 395n {vdd}
+ 396n 0 455n 0 456n {vdd} 495n {vdd} 496n 0 555n 0 556n {vdd} 595n {vdd}
+ 596n 0 655n 0 656n {vdd} 695n {vdd} 696n 0 755n 0 756n {vdd} 795n {vdd}
+ 796n 0 855n 0 856n {vdd} 895n {vdd} 896n 0 955n 0 956n {vdd} 995n {vdd}
+ 996n 0 1055n 0 1056n {vdd} 1095n {vdd} 1096n 0 1155n 0 1156n {vdd} 1195n {vdd}
+ 1196n 0 1255n 0 1256n {vdd} 1295n {vdd} 1296n 0 1355n 0 1356n {vdd} 1395n {vdd}
+ 1396n 0 1455n 0 1456n {vdd} 1495n {vdd} 1496n 0 {tb+55*tc} 0 {tb+55*tc+1n} {vdd}
+ )
* dac of four ones, +125 mv
vhi hi 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})

* array B tracks the output from edge 55, its bottom plates preloaded to the opposite full code
vpreload preload 0 pwl(0 {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vb_out b_out 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vb_top b_top 0 {vdd}
vb_cfr b_cfr 0 {vdd}

* sub-adc controls
vmux_in mux_in 0 pwl(0 {vdd} {tb+51*tc} {vdd} {tb+51*tc+1n} {0})
vmux_out mux_out 0 pwl(0 {0} {tb+52*tc} {0} {tb+52*tc+1n} {vdd})
vc_gate c_gate 0 pwl(0 {vdd} {tb+50*tc} {vdd} {tb+50*tc+1n} {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vc_sig c_sig 0 pwl(0 {vdd} {tb+51*tc} {vdd} {tb+51*tc+1n} {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vc_tap c_tap 0 pwl(0 {0} {tb+52*tc} {0} {tb+52*tc+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vstrobe strobe 0 pwl(0 {0} {tb+53*tc} {0} {tb+53*tc+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})

xbias vdd 0 ibias 0 vdd biera_bias
xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias outp outn
+ a_vin a_top a_amp a_cfr 0 0 a_xv
+ hi hi hi hi 0 0 0 0 0 0 0 hi hi hi
+ b_top 0 b_cfr b_out 0 preload
+ 0 0 0 0 0 0 0 preload preload preload preload preload preload preload
+ amp_rst out_short cm_share cm_charge biera_mdac
xsub vdd 0 vinp vinn outp outn vladp vladn vcm mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 0 biera_subadc

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 0.5n 3.75u 0 1n

* amplification from tstart to the end of the run, final value over its last 100 ns
let vd = v(outp) - v(outn)
let tstart = 2.25u
let tend = 3.75u
meas tran vfinal avg vd from=3.65u to=3.75u
let step_v = vfinal

* a working stage steps to about +1.0 v. any other final value (a dead, railed, reversed or unfinished
* output) counts as unsettled over the whole window, as does an output that never leaves the band
let tlast = tend
if vfinal >= 0.98 & vfinal <= 1.02
  * the last time off the final value by more than 0.5 mv
  let k = length(time) - 1
  while k > 0
    if time[k] < tstart
      break
    end
    if abs(vd[k] - vfinal) > 0.5m
      let tlast = time[k]
      break
    end
    let k = k - 1
  end
else
  echo step_v is outside 0.98 to 1.02 v: settle_ns is the whole amplify window
end
let settle_ns = (tlast - tstart)*1e9

* error left at the edge that samples the residue, 500 ns into the amplification
meas tran vsampled find vd at=2.75u

* output common mode against vcm over the same window
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_final avg cm_error from=3.65u to=3.75u
let out_cm_error_mv = cm_final*1000
print settle_ns step_v out_cm_error_mv

* relative to the final step, which a dead output does not have
if abs(vfinal) > 1u
  let settle_error_ppm = 1e6*(vfinal - vsampled)/vfinal
  print settle_error_ppm
else
  echo no settle_error_ppm: the output did not move
end

* differential output for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_vd.txt vd
.endc
.end

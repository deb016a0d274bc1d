* biera residue amplifier settling after a wake, amplify on A

.include spice/biera_mdac.spice
.include spice/biera_subadc.spice

.param tc=50n
.param tlive=1.5u
.param tb=11.5u
.csparam tcycle={tc}
.csparam twake={tb}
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

* the converter runs until tlive with the fast refresh, sleeps until edge 0 (tb) with its outputs
* held at vcm through b's output and park switches, and wakes there, when a woken conversion's track
* starts and the sequencer refreshes the cmfb: share in cycles 0, 4, ..., 44, charge in 2, 6, ..., 46
vpd pd 0 pwl(0 0 {tlive} 0 {tlive+1n} {vdd} {tb} {vdd} {tb+1n} 0)
vpd_b pd_b 0 pwl(0 {vdd} {tlive} {vdd} {tlive+1n} 0 {tb} 0 {tb+1n} {vdd})
va_vin a_vin 0 pwl(0 {vdd} {tb+51*tc} {vdd} {tb+51*tc+1n} {0})
va_top a_top 0 pwl(0 {vdd} {tb+50*tc} {vdd} {tb+50*tc+1n} {0})
va_cfr a_cfr 0 pwl(0 {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vamp_rst amp_rst 0 pwl(0 {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vout_short out_short 0 pwl(0 {vdd} {tb+55*tc} {vdd} {tb+55*tc+1n} {0})
va_amp a_amp 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
va_xv a_xv 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vshare_live share_live 0 pulse(0 {vdd} 0 1n 1n {tc-1n} {4*tc} 7)
vcharge_live charge_live 0 pulse(0 {vdd} {2*tc} 1n 1n {tc-1n} {4*tc} 7)
vshare_fast share_fast 0 pulse(0 {vdd} {tb} 1n 1n {tc-1n} {4*tc} 12)
vcharge_fast charge_fast 0 pulse(0 {vdd} {tb+2*tc} 1n 1n {tc-1n} {4*tc} 12)
vshare_late share_late 0 pwl(0 0 {tlive} 0 {tlive+1n} {vdd} {tb} {vdd} {tb+1n} 0 {tb+48*tc} 0 {tb+48*tc+1n} {vdd}
+ {tb+49*tc} {vdd} {tb+49*tc+1n} 0 {tb+52*tc} 0 {tb+52*tc+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} 0)
bcm_share cm_share 0 v = max(max(v(share_live), v(share_fast)), v(share_late))
vcm_charge cm_charge 0 pwl(0 0 {tb+55*tc} 0 {tb+55*tc+1n} {vdd})
bcharge_all charge_all 0 v = max(max(v(charge_live), v(charge_fast)), v(cm_charge))
* dac of four ones, +125 mv
vhi hi 0 pwl(0 {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})

* array B tracks the output from edge 55, its bottom plates preloaded to the opposite full code
vpreload preload 0 pwl(0 {vdd} {tlive} {vdd} {tlive+1n} 0 {tb} 0 {tb+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vb_out b_out 0 pwl(0 {0} {tlive} 0 {tlive+1n} {vdd} {tb} {vdd} {tb+1n} 0 {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vb_park b_park 0 pwl(0 0 {tlive} 0 {tlive+1n} {vdd} {tb} {vdd} {tb+1n} 0)
vb_top b_top 0 {vdd}
vb_cfr b_cfr 0 {vdd}

* sub-adc controls
vmux_in mux_in 0 pwl(0 {vdd} {tb+51*tc} {vdd} {tb+51*tc+1n} {0})
vmux_out mux_out 0 pwl(0 {0} {tb+52*tc} {0} {tb+52*tc+1n} {vdd})
vc_gate c_gate 0 pwl(0 {vdd} {tb+50*tc} {vdd} {tb+50*tc+1n} {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vc_sig c_sig 0 pwl(0 {vdd} {tb+51*tc} {vdd} {tb+51*tc+1n} {0} {tb+55*tc} {0} {tb+55*tc+1n} {vdd})
vc_tap c_tap 0 pwl(0 {0} {tb+52*tc} {0} {tb+52*tc+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})
vstrobe strobe 0 pwl(0 {0} {tb+53*tc} {0} {tb+53*tc+1n} {vdd} {tb+54*tc} {vdd} {tb+54*tc+1n} {0})

xbias vdd 0 ibias_b pd pd_b biera_bias
vsense ibias_b ibias 0
xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias outp outn
+ a_vin a_top a_amp a_cfr 0 0 a_xv
+ hi hi hi hi 0 0 0 0 0 0 0 hi hi hi
+ b_top 0 b_cfr b_out b_park preload
+ 0 0 0 0 0 0 0 preload preload preload preload preload preload preload
+ amp_rst out_short cm_share charge_all biera_mdac
xsub vdd 0 vinp vinn outp outn vladp vladn vcm mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 0 biera_subadc

.control
set num_threads=1
save v(outp) v(outn) v(vcm) i(vsense)
tran 0.5n 15.75u 0 1n

* amplification from tstart to the end of the run, final value over its last 100 ns
let vd = v(outp) - v(outn)
let tstart = twake + 55*tcycle
let tend = tstart + 1.5u
let tfinal = tend - 100n
meas tran vfinal avg vd from=$&tfinal to=$&tend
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
let tsampled = tstart + 500n
meas tran vsampled find vd at=$&tsampled

* output common mode against vcm over the same window
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_final avg cm_error from=$&tfinal to=$&tend
let out_cm_error_mv = cm_final*1000
print settle_ns step_v out_cm_error_mv

* relative to the final step, which a dead output does not have
if abs(vfinal) > 1u
  let settle_error_ppm = 1e6*(vfinal - vsampled)/vfinal
  print settle_error_ppm
else
  echo no settle_error_ppm: the output did not move
end

* bias current within 1 % of its final value, from the wake; a bias outside 2 to 15 ua has not started
let ib = i(vsense)
meas tran ibias_final avg ib from=$&tfinal to=$&tend
let tbias = twake + 99u
let tasleep = twake - 1u
meas tran ibias_asleep avg ib from=$&tasleep to=$&twake
let started = 1
if abs(ibias_asleep) > 0.01*abs(ibias_final)
  echo the bias ran before the wake: bias_wake_us is 99
  let started = 0
end
if ibias_final < 2u | ibias_final > 15u
  echo ibias_final is outside 2 to 15 ua: bias_wake_us is 99
  let started = 0
end
if started = 1
  let k = length(time) - 1
  while k > 0
    if abs(ib[k] - ibias_final) > 0.01*ibias_final
      let tbias = time[k]
      break
    end
    let k = k - 1
  end
end
let bias_wake_us = (tbias - twake)*1e6
print bias_wake_us

* differential output for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_wake_vd.txt vd
.endc
.end

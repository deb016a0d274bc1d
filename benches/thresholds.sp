biera sub-adc thresholds, one comparator brought to its threshold in each of seven decision windows

.include spice/biera_subadc.spice

* input common mode, amplifier output common mode, path (0: vin through mux_in, 1: outp and outn through mux_out)
.param vincm=0.80 ocm=0.80 path=0

* window: path closed at 0, track from 1, sample at s = track + 1, signal off at s + 1, taps at s + 2,
* strobe at s + 3, decision registered at s + 4, amplifier path off at s + 5
.param tc=50n track=3 t0=100n win={(track+7)*tc}
.csparam tc={tc} track={track} t0={t0} win={win} vincm={vincm} ocm={ocm} path={path} supply={vdd}

xdut vdd vss vinp vinn outp outn vladp vladn vcm mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 0 biera_subadc

* supplies and references
vsup vdd 0 {vdd}
vgnd vss 0 0
vlp vlp_src 0 1.2453125
rlp vlp_src vladp 50
vln vln_src 0 0.3546875
rln vln_src vladn 50
vcms vcm_src 0 0.8
rcm vcm_src vcm 50

* signal sources, 1 kohm a side, stepped by the search at the start of each window
vsp vsp_src 0 pwl(0 {vincm} 1 {vincm})
rsp vsp_src vinp 1k
vsn vsn_src 0 pwl(0 {vincm} 1 {vincm})
rsn vsn_src vinn 1k
vop vop_src 0 pwl(0 {ocm} 1 {ocm})
rop vop_src outp 1k
von von_src 0 pwl(0 {ocm} 1 {ocm})
ron von_src outn 1k

* controls, 1 ns edges
vmi mux_in 0 pulse(0 {vdd*(1-path)} {t0} 1n 1n {(track+2)*tc-1n} {win})
vmo mux_out 0 pulse({vdd*path} {vdd} {t0+(track+3)*tc} 1n 1n {3*tc-1n} {win})
vcg c_gate 0 pulse(0 {vdd} {t0+tc} 1n 1n {track*tc-1n} {win})
vcs c_sig 0 pulse(0 {vdd} {t0+tc} 1n 1n {(track+1)*tc-1n} {win})
vct c_tap 0 pulse(0 {vdd} {t0+(track+3)*tc} 1n 1n {2*tc-1n} {win})
vst strobe 0 pulse(0 {vdd} {t0+(track+4)*tc} 1n 1n {tc-1n} {win})

.options klu

.control
set num_threads=1
save v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6)

* bisection on each comparator's error, +-32 mv in 6 steps to 1 mv
* window k holds the search point of comparator k, and its decision is read half a cycle after the register edge
* a comparator still at the edge of the range after the sixth step is searched again out to +-250 mv
let ideal = (vector(7)-3)*0.25
let span = 0.032
let lo = vector(7)*0-span
let hi = vector(7)*0+span
let tread = t0+(track+5)*tc+25n
let tstop = t0+7*win
let wavep = vector(26)
let waven = vector(26)
let waveop = vector(26)
let waveon = vector(26)
let step = 0
let steps = 6
while step < steps
  let point = ideal+(lo+hi)/2
  let valuep = vincm+(1-path)*point/2
  let valuen = vincm-(1-path)*point/2
  let valueop = ocm+path*point/2
  let valueon = ocm-path*point/2
  let wavep[1] = valuep[0]
  let waven[1] = valuen[0]
  let waveop[1] = valueop[0]
  let waveon[1] = valueon[0]
  let k = 1
  let j = 2
  repeat 6
    let before = k-1
    let j1 = j+1
    let j2 = j+2
    let j3 = j+3
    let wavep[j] = t0+k*win
    let waven[j] = t0+k*win
    let waveop[j] = t0+k*win
    let waveon[j] = t0+k*win
    let wavep[j1] = valuep[before]
    let waven[j1] = valuen[before]
    let waveop[j1] = valueop[before]
    let waveon[j1] = valueon[before]
    let wavep[j2] = t0+k*win+1n
    let waven[j2] = t0+k*win+1n
    let waveop[j2] = t0+k*win+1n
    let waveon[j2] = t0+k*win+1n
    let wavep[j3] = valuep[k]
    let waven[j3] = valuen[k]
    let waveop[j3] = valueop[k]
    let waveon[j3] = valueon[k]
    let j = j+4
    let k = k+1
  end
  alter @vsp[pwl] = wavep
  alter @vsn[pwl] = waven
  alter @vop[pwl] = waveop
  alter @von[pwl] = waveon
  tran 1n $&tstop 0 10n
  let k = 0
  repeat 7
    let when = tread+k*win
    meas tran decision find v(cmp$&k) at=$&when
    if decision > supply/2
      let hi[k] = (lo[k]+hi[k])/2
    else
      let lo[k] = (lo[k]+hi[k])/2
    end
    let k = k+1
  end
  setplot const
  destroy all
  let step = step+1
  if step = 6
    let k = 0
    repeat 7
      if hi[k] > span-1e-6
        let lo[k] = span
        let hi[k] = 0.25
        let steps = 14
      end
      if lo[k] < 1e-6-span
        let lo[k] = -0.25
        let hi[k] = 0-span
        let steps = 14
      end
      let k = k+1
    end
  end
end

* figures
let error = 1000*((lo+hi)/2)
let e0 = error[0]
let e1 = error[1]
let e2 = error[2]
let e3 = error[3]
let e4 = error[4]
let e5 = error[5]
let e6 = error[6]
let worst = vecmax(abs(error))
echo cmp0_error_mv = $&e0
echo cmp1_error_mv = $&e1
echo cmp2_error_mv = $&e2
echo cmp3_error_mv = $&e3
echo cmp4_error_mv = $&e4
echo cmp5_error_mv = $&e5
echo cmp6_error_mv = $&e6
echo threshold_error_mv = $&worst
.endc

.end

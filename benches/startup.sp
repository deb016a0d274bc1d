* biera bias start-up on a supply ramp

.param tramp=1u
.param tslow=50u

* fast ramp from zero at 1 us
vdd vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
vcm_src vcm_s 0 pwl(0 0 1u 0 {1u+tramp} 0.8)
vcmi_src vcmi_s 0 pwl(0 0 1u 0 {1u+tramp} 0.4)
rcm vcm_s vcm 50
rcmi vcmi_s vcmi 50

* the amplifier is the load, its cmfb held static; a zero-volt source reads the bias current
xbias vdd 0 ibias_b 0 vdd biera_bias
vsense ibias_b ibias 0
xota vdd 0 vcmi vcmi outp outn vcm ibias 0 vdd vdd 0 biera_ota

* slow ramp from zero over 50 us
vdd2 vdd2 0 pwl(0 0 1u 0 {1u+tslow} {vdd})
vcm2_src vcm2_s 0 pwl(0 0 1u 0 {1u+tslow} 0.8)
vcmi2_src vcmi2_s 0 pwl(0 0 1u 0 {1u+tslow} 0.4)
rcm2 vcm2_s vcm2 50
rcmi2 vcmi2_s vcmi2 50

xbias2 vdd2 0 ibias2_b 0 vdd2 biera_bias
vsense2 ibias2_b ibias2 0
xota2 vdd2 0 vcmi2 vcmi2 outp2 outn2 vcm2 ibias2 0 vdd2 vdd2 0 biera_ota

.control
set num_threads=1
save i(vsense) i(vsense2) v(vdd) v(vdd2) i(vdd)
tran 10n 100u 0 20n

* settled current from the end of the run, then the last time it sat more than 1% away
let ifast = i(vsense)
let islow = i(vsense2)
meas tran ifinal avg i(vsense) from=90u to=100u
meas tran ifinal2 avg i(vsense2) from=90u to=100u
let tol = 0.01*ifinal
let tol2 = 0.01*ifinal2
let n = length(time)
let k = n - 1
let tlast = 0
let tlast2 = 0
while k > 0
  if abs(ifast[k] - ifinal) > tol
    if tlast = 0
      let tlast = time[k]
    end
  end
  if abs(islow[k] - ifinal2) > tol2
    if tlast2 = 0
      let tlast2 = time[k]
    end
  end
  if tlast > 0
    if tlast2 > 0
      break
    end
  end
  let k = k - 1
end

* fast ramp from its start, slow ramp from the supply reaching its final value
* a bias that settles outside 2 to 15 ua has not started, or sits in a wrong state, however soon it
* settles, so it counts as not started within the whole run
let startup_us = (tlast - 1u)*1e6
if ifinal < 2u | ifinal > 15u
  let startup_us = 99
  echo ibias_ua is outside 2 to 15 ua: startup_us is the whole run
end
let startup_slow_us = (tlast2 - 51u)*1e6
if startup_slow_us < 0
  let startup_slow_us = 0
end
let ibias_ua = ifinal*1e6

* settled supply current of the bias and the amplifier together
meas tran isupply avg i(vdd) from=90u to=100u
let supply_ua = -isupply*1e6
print startup_us startup_slow_us ibias_ua supply_ua
.endc
.end

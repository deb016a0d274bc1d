* biera_caparray: residue-gain ratio and segment weights of each half-array

* summing plates held at ground, every bottom plate driven by its own source
vtop_ap top_ap 0 dc 0 ac 0
vtop_an top_an 0 dc 0 ac 0
vtop_bp top_bp 0 dc 0 ac 0
vtop_bn top_bn 0 dc 0 ac 0
vcf_ap cf_ap 0 dc 0 ac 0
vcf_an cf_an 0 dc 0 ac 0
vcf_bp cf_bp 0 dc 0 ac 0
vcf_bn cf_bn 0 dc 0 ac 0
vsx_ap sx_ap 0 dc 0 ac 0
vsx_an sx_an 0 dc 0 ac 0
vsx_bp sx_bp 0 dc 0 ac 0
vsx_bn sx_bn 0 dc 0 ac 0
vs0_ap s0_ap 0 dc 0 ac 0
vs1_ap s1_ap 0 dc 0 ac 0
vs2_ap s2_ap 0 dc 0 ac 0
vs3_ap s3_ap 0 dc 0 ac 0
vs4_ap s4_ap 0 dc 0 ac 0
vs5_ap s5_ap 0 dc 0 ac 0
vs6_ap s6_ap 0 dc 0 ac 0
vs0_an s0_an 0 dc 0 ac 0
vs1_an s1_an 0 dc 0 ac 0
vs2_an s2_an 0 dc 0 ac 0
vs3_an s3_an 0 dc 0 ac 0
vs4_an s4_an 0 dc 0 ac 0
vs5_an s5_an 0 dc 0 ac 0
vs6_an s6_an 0 dc 0 ac 0
vs0_bp s0_bp 0 dc 0 ac 0
vs1_bp s1_bp 0 dc 0 ac 0
vs2_bp s2_bp 0 dc 0 ac 0
vs3_bp s3_bp 0 dc 0 ac 0
vs4_bp s4_bp 0 dc 0 ac 0
vs5_bp s5_bp 0 dc 0 ac 0
vs6_bp s6_bp 0 dc 0 ac 0
vs0_bn s0_bn 0 dc 0 ac 0
vs1_bn s1_bn 0 dc 0 ac 0
vs2_bn s2_bn 0 dc 0 ac 0
vs3_bn s3_bn 0 dc 0 ac 0
vs4_bn s4_bn 0 dc 0 ac 0
vs5_bn s5_bn 0 dc 0 ac 0
vs6_bn s6_bn 0 dc 0 ac 0

xcap top_ap cf_ap s0_ap s1_ap s2_ap s3_ap s4_ap s5_ap s6_ap sx_ap
+ top_an cf_an s0_an s1_an s2_an s3_an s4_an s5_an s6_an sx_an
+ top_bp cf_bp s0_bp s1_bp s2_bp s3_bp s4_bp s5_bp s6_bp sx_bp
+ top_bn cf_bn s0_bn s1_bn s2_bn s3_bn s4_bn s5_bn s6_bn sx_bn
+ 0 0 biera_caparray

.control
set num_threads=1

* capacitance from a summing plate to the bottom plates driven, from the plate current at 1 mhz;
* the other half-arrays' plates stay at ground, so their coupling is left out
* results are copied into a plot of their own, because every ac run opens a new one
setplot new
set results = $curplot
foreach half ap an bp bn

  * each segment alone
  foreach net s0 s1 s2 s3 s4 s5 s6
    alter v{$net}_{$half} acmag=1
    ac lin 1 1meg 1meg
    let cap = imag(i(vtop_{$half}))/(2*pi*1e6)
    set run = $curplot
    alter v{$net}_{$half} acmag=0
    setplot $results
    let c_{$net} = {$run}.cap
  end

  * cs, the seven segments and sx together
  foreach net s0 s1 s2 s3 s4 s5 s6 sx
    alter v{$net}_{$half} acmag=1
  end
  ac lin 1 1meg 1meg
  let cap = imag(i(vtop_{$half}))/(2*pi*1e6)
  set run = $curplot
  foreach net s0 s1 s2 s3 s4 s5 s6 sx
    alter v{$net}_{$half} acmag=0
  end
  setplot $results
  let c_cs = {$run}.cap

  * cf
  alter vcf_{$half} acmag=1
  ac lin 1 1meg 1meg
  let cap = imag(i(vtop_{$half}))/(2*pi*1e6)
  set run = $curplot
  alter vcf_{$half} acmag=0
  setplot $results
  let c_cf = {$run}.cap

  let segment = vector(7)
  let segment[0] = c_s0
  let segment[1] = c_s1
  let segment[2] = c_s2
  let segment[3] = c_s3
  let segment[4] = c_s4
  let segment[5] = c_s5
  let segment[6] = c_s6

  * an open or missing array reads no capacitance, and a current of the wrong sign a negative one
  let smallest = vecmin(segment)
  if smallest < 1f | c_cs < 1f | c_cf < 1f
    echo error: half-array $half reads below 1 ff, so the array is open or its current reversed
    quit 1
  end

  let segment_mean = mean(segment)
  let ratio_{$half} = c_cs/c_cf
  let cs_{$half} = c_cs
  let cf_{$half} = c_cf
  let spread_{$half} = 100*vecmax(abs(segment - segment_mean))/segment_mean
  print ratio_{$half} spread_{$half}

  * the half-array's own capacitances in ff, for the behavioural model
  let seg0_{$half}_ff = 1e15*c_s0
  let seg1_{$half}_ff = 1e15*c_s1
  let seg2_{$half}_ff = 1e15*c_s2
  let seg3_{$half}_ff = 1e15*c_s3
  let seg4_{$half}_ff = 1e15*c_s4
  let seg5_{$half}_ff = 1e15*c_s5
  let seg6_{$half}_ff = 1e15*c_s6
  let cs_{$half}_ff = 1e15*c_cs
  let cf_{$half}_ff = 1e15*c_cf
  print seg0_{$half}_ff seg1_{$half}_ff seg2_{$half}_ff seg3_{$half}_ff seg4_{$half}_ff seg5_{$half}_ff
  print seg6_{$half}_ff cs_{$half}_ff cf_{$half}_ff
end

* worst of the four half-arrays
let ratio_all = vector(4)
let ratio_all[0] = ratio_ap
let ratio_all[1] = ratio_an
let ratio_all[2] = ratio_bp
let ratio_all[3] = ratio_bn
let spread_all = vector(4)
let spread_all[0] = spread_ap
let spread_all[1] = spread_an
let spread_all[2] = spread_bp
let spread_all[3] = spread_bn
let ratio_max = vecmax(ratio_all)
let ratio_min = vecmin(ratio_all)
let spread_max = vecmax(spread_all)
print ratio_max ratio_min spread_max

* mean capacitance of a half-array, for the model
let cs_ff = 1e15*(cs_ap + cs_an + cs_bp + cs_bn)/4
let cf_ff = 1e15*(cf_ap + cf_an + cf_bp + cf_bn)/4
print cs_ff cf_ff
.endc

.end

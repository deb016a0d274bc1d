* biera residue gain through the real sequence
.include spice/biera_analog.spice
.include benches/biera_logic.inc

.param tclk=50n
.param tedge={acos(1-0.81/(vdd/2))/(6.283185307*20e6)}
.param tfirst={tedge+tclk}
.param vcmin=0.8

* first decision +125 mv (four comparators), second +625 mv (six), input at dac level plus x
* x0 and x2 put the s2 output at 625 -+ 140 mv, so that array B swings -+0.8 v by s3
.param dac=0.125
.param x0=0.085026
.param x1=-0.140351
.param x2=0.134272

* three conversions back to back after one reset: the sequencer refreshes the cmfb every
* few cycles only in the track phase that follows a reset, and those edges cost more than
* the last cycles of each conversion
.param tstop={tfirst+280*tclk+2n}
.csparam x0={x0}
.csparam x1={x1}
.csparam x2={x2}
.csparam tfirst={tfirst}
.csparam tstop={tstop}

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

* 20 mhz sine clock, squared by the sequencer's 0.81 v input, as in the convert bench
* the first crossing comes before the reset is released and is not counted. vmark puts one
* breakpoint 0.1 ns after each rising crossing
vclk clk 0 sin({vdd/2} {vdd/2} 20meg 0 0 -90)
vmark mark 0 pwl({tedge+0.1n} 0 {tedge+0.1n+tclk} 0) r={tedge+0.1n}
rmark mark 0 1meg

vrst rst_n 0 pwl(0 0 30n 0 31n {vdd})

* 200 ks/s, enabled
vlp lp 0 0
ven en 0 {vdd}

* decisions, as the number of comparators fired, set mid-window for the edges that register them
* (54, 69, 84 and 99 of each conversion). decisions 1 and 2 are fixed at four and six; decisions
* 3 and 4 follow the residue so that no amplification saturates
*   conversion 0: 4 6 0 6   conversion 1: 4 0 5 6   conversion 2: 4 6 7
.func tcyc(n) {tfirst+n*tclk}
vcmp0 cmp0 0 pwl(0 {vdd} {tcyc(75)} {vdd} {tcyc(75)+1n} 0 {tcyc(90)} 0 {tcyc(90)+1n} {vdd}
+ {tcyc(160)} {vdd} {tcyc(160)+1n} 0 {tcyc(175)} 0 {tcyc(175)+1n} {vdd})
vcmp1 cmp1 0 pwl(0 {vdd} {tcyc(75)} {vdd} {tcyc(75)+1n} 0 {tcyc(90)} 0 {tcyc(90)+1n} {vdd}
+ {tcyc(160)} {vdd} {tcyc(160)+1n} 0 {tcyc(175)} 0 {tcyc(175)+1n} {vdd})
vcmp2 cmp2 0 pwl(0 {vdd} {tcyc(75)} {vdd} {tcyc(75)+1n} 0 {tcyc(90)} 0 {tcyc(90)+1n} {vdd}
+ {tcyc(160)} {vdd} {tcyc(160)+1n} 0 {tcyc(175)} 0 {tcyc(175)+1n} {vdd})
vcmp3 cmp3 0 pwl(0 {vdd} {tcyc(75)} {vdd} {tcyc(75)+1n} 0 {tcyc(90)} 0 {tcyc(90)+1n} {vdd}
+ {tcyc(160)} {vdd} {tcyc(160)+1n} 0 {tcyc(175)} 0 {tcyc(175)+1n} {vdd})
vcmp4 cmp4 0 pwl(0 0 {tcyc(60)} 0 {tcyc(60)+1n} {vdd} {tcyc(75)} {vdd} {tcyc(75)+1n} 0
+ {tcyc(90)} 0 {tcyc(90)+1n} {vdd} {tcyc(110)} {vdd} {tcyc(110)+1n} 0 {tcyc(175)} 0 {tcyc(175)+1n} {vdd}
+ {tcyc(210)} {vdd} {tcyc(210)+1n} 0 {tcyc(260)} 0 {tcyc(260)+1n} {vdd})
vcmp5 cmp5 0 pwl(0 0 {tcyc(60)} 0 {tcyc(60)+1n} {vdd} {tcyc(75)} {vdd} {tcyc(75)+1n} 0
+ {tcyc(90)} 0 {tcyc(90)+1n} {vdd} {tcyc(110)} {vdd} {tcyc(110)+1n} 0 {tcyc(190)} 0 {tcyc(190)+1n} {vdd}
+ {tcyc(210)} {vdd} {tcyc(210)+1n} 0 {tcyc(260)} 0 {tcyc(260)+1n} {vdd})
vcmp6 cmp6 0 pwl(0 0 {tcyc(275)} 0 {tcyc(275)+1n} {vdd})

* input steps in cycle 60, while no capacitor is on it
vinp_src vinp_s 0 pwl(0 {vcmin+(dac+x0)/2}
+ {tcyc(60)} {vcmin+(dac+x0)/2} {tcyc(60)+10n} {vcmin+(dac+x1)/2}
+ {tcyc(160)} {vcmin+(dac+x1)/2} {tcyc(160)+10n} {vcmin+(dac+x2)/2})
vinn_src vinn_s 0 pwl(0 {vcmin-(dac+x0)/2}
+ {tcyc(60)} {vcmin-(dac+x0)/2} {tcyc(60)+10n} {vcmin-(dac+x1)/2}
+ {tcyc(160)} {vcmin-(dac+x1)/2} {tcyc(160)+10n} {vcmin-(dac+x2)/2})
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sequencer
xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap strobe lp en amp_pd lad_pd
+ vdd 0 biera_logic

* device under test wired as in the converter, with the sub-adc loading the outputs
* the sub-adc decisions are not used, and its latches start low rather than at their mid-rail balance point.
* its strobe is held low: the latches are back in reset before every amplify window, so the load is the
* same, and each strobe cost about 70 points of the run
.nodeset v(sub0)=0 v(sub1)=0 v(sub2)=0 v(sub3)=0 v(sub4)=0 v(sub5)=0 v(sub6)=0
xdut vdd 0 vinp vinn vrefp vrefn vladp vladn vcm vcmi
+ a_vin a_top a_amp a_cfr a_out a_park a_xv
+ a_hi0 a_hi1 a_hi2 a_hi3 a_hi4 a_hi5 a_hi6 a_lo0 a_lo1 a_lo2 a_lo3 a_lo4 a_lo5 a_lo6
+ b_top b_amp b_cfr b_out b_park b_xv
+ b_hi0 b_hi1 b_hi2 b_hi3 b_hi4 b_hi5 b_hi6 b_lo0 b_lo1 b_lo2 b_lo3 b_lo4 b_lo5 b_lo6
+ amp_rst out_short cm_share cm_charge mux_in mux_out c_gate c_sig c_tap 0
+ sub0 sub1 sub2 sub3 sub4 sub5 sub6 amp_pd lad_pd
+ biera_analog

.option klu

.control
set num_threads=1
save xdut.outp xdut.outn
tran 5n $&tstop 0 20n

let vd = v(xdut.outp) - v(xdut.outn)

* output at the sampling edges s2 (cycle 65) and s3 (cycle 80)
let tclk = 50e-9
let start = vector(3)
let start[1] = 100
let start[2] = 200
let x = vector(3)
let x[0] = x0
let x[1] = x1
let x[2] = x2
let o2 = vector(3)
let o3 = vector(3)
let k = 0
while k < 3
  let t2 = tfirst + (start[k] + 65)*tclk
  let t3 = tfirst + (start[k] + 80)*tclk
  meas tran out_s2 find vd at=$&t2
  let o2[k] = out_s2
  let xk = x[k]
  if k = 1
    echo conversion $&k input $&xk s2 $&out_s2
  else
    meas tran out_s3 find vd at=$&t3
    let o3[k] = out_s3
    echo conversion $&k input $&xk s2 $&out_s2 s3 $&out_s3
  end
  let k = k + 1
end

* array A: least-squares slope of s2 against x, and its value at x = 0
let xm = mean(x)
let ym = mean(o2)
let gain_a = mean((x - xm)*(o2 - ym)) / mean((x - xm)*(x - xm))
let out_offset_mv = 1000*(ym - gain_a*xm)

* array B: s3 against s2 over the two conversions that stay in range
let gain_b = (o3[2] - o3[0]) / (o2[2] - o2[0])

let residue_gain = gain_a
if abs(gain_b - 5.7) > abs(gain_a - 5.7)
  let residue_gain = gain_b
end
print gain_a gain_b residue_gain out_offset_mv
.endc
.end

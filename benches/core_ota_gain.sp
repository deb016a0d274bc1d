* biera residue amplifier open-loop gain at 0.4 v of differential output

.include spice/biera_bias.spice

* the input error is a few microvolts, so the solution must be exact far below that
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* feedback factor of the dc loop, well below the 0.12 of the residue stage
.param k=0.1

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vcmi vcmi 0 0.4

xbias vdd 0 ibias 0 vdd biera_bias
xdut vdd 0 inp inn outp outn vcm ibias cm_share cm_share_b cm_charge cm_charge_b biera_ota

* 20 refreshes of the cmfb at the converter's 50 ns cycle, then held as in an amplify phase
* 5 ns edges, because at this tolerance 1 ns edges stop the slow corner on a time step
vshare cm_share 0 pulse(0 {vdd} 5n 5n 5n 30n 100n 20)
vshare_b cm_share_b 0 pulse({vdd} 0 5n 5n 5n 30n 100n 20)
vcharge cm_charge 0 pulse({vdd} 0 0 5n 5n 40n 100n 20)
vcharge_b cm_charge_b 0 pulse(0 {vdd} 0 5n 5n 40n 100n 20)

* output set point: 0, then 0.3 and 0.5 v either side, 1.5 us each
vset vset 0 pwl(0 0 3.5u 0 3.51u 0.3 5u 0.3 5.01u 0.5 6.5u 0.5 6.51u -0.3 8u -0.3 8.01u -0.5 9.5u -0.5)

* the amplifier input carries k times the output error
bx vx 0 v={k}*(v(vset)-v(outp)+v(outn))
binp inp 0 v=v(vcmi)+v(vx)/2
binn inn 0 v=v(vcmi)-v(vx)/2

.control
set num_threads=1
save v(outp) v(outn) v(vx)
tran 5n 9.5u 0 5n

* incremental gain between the 0.3 and 0.5 v points of each polarity
let vod = v(outp) - v(outn)
meas tran out_p3 avg vod from=4.8u to=5u
meas tran out_p5 avg vod from=6.3u to=6.5u
meas tran out_n3 avg vod from=7.8u to=8u
meas tran out_n5 avg vod from=9.3u to=9.5u
meas tran in_p3 avg v(vx) from=4.8u to=5u
meas tran in_p5 avg v(vx) from=6.3u to=6.5u
meas tran in_n3 avg v(vx) from=7.8u to=8u
meas tran in_n5 avg v(vx) from=9.3u to=9.5u
let gain_pos_db = db((out_p5 - out_p3)/(in_p5 - in_p3))
let gain_neg_db = db((out_n5 - out_n3)/(in_n5 - in_n3))
let ota_gain_db = gain_pos_db
if gain_neg_db < ota_gain_db
  let ota_gain_db = gain_neg_db
end
print gain_pos_db gain_neg_db ota_gain_db
.endc
.end

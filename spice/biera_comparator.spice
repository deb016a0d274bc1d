* biera_comparator: switched-capacitor input, strongarm latch, nand sr latch
.subckt biera_comparator vdd vss vcm inp inn refp refn gate gate_b sig sig_b tap tap_b clk out

* input capacitors, top plate on the latch gate
* 6 x 6 um sets the divider against the input pair and keeps the amplifier load near 0.5 pf a side
xcp gp bp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn gn bn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gate reset to vcm, opened on the sampling edge
* minimum switches: small injection and gate parasitic
xgp gp vcm gate gate_b vdd vss biera_tgate wn=0.42 wp=0.55
xgn gn vcm gate gate_b vdd vss biera_tgate wn=0.42 wp=0.55

* bottom plates, signal then reference
* signal switches track through 1 kohm, little junction charge to dump on the taps
xsp bp inp sig sig_b vdd vss biera_tgate wn=1 wp=2
xsn bn inn sig sig_b vdd vss biera_tgate wn=1 wp=2
* reference switches of low resistance, so the strobe kick drops alike at both tap voltages
xtp bp fp tap tap_b vdd vss biera_tgate wn=3 wp=9
xtn bn fn tap tap_b vdd vss biera_tgate wn=3 wp=9

* private reference filter a side
* the strobe kick of every comparator lands on its own 0.5 pf instead of the shared ladder taps
* 10 kohm keeps the filter settled within the 50 ns between tap and strobe
xrfp refp fp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfn refn fn vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xcfp fp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcfn fn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* strongarm
* gp above gn pulls lp low, which reads as signal below threshold
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decides within a few ns at ss
* input pair: 4 um2 for offset, gate cap well below the input capacitor
xinp xp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn xn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos latch: long channel for matching, offset divided by the input pair gain
xlnp lp ln xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn ln lp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos latch: enters late in regeneration, matching over speed
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: within a few ns
xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, minimum logic
* the latch loads its inputs differently in each held state, so the strongarm sees only these inverters
xbp1 ap lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 ap lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2 an ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 an ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp3 sp ap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3 sp ap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp4 sn an vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4 sn an vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nand sr latch, minimum logic, holds while the strongarm is in reset
xsp1 out sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 out sn sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sq qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 qb sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 qb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn1 qb sp rq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 rq out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends biera_comparator

* biera_ota: fully differential two-stage miller amplifier with switched-capacitor cmfb

* ibias is a 5 ua current into the pin, from biera_bias
* the core and the cmfb are separate cells so that a testbench can break the common-mode loop
.subckt biera_ota vdd vss inp inn outp outn vcm ibias cm_share cm_share_b cm_charge cm_charge_b
xamp vdd vss inp inn outp outn ibias vcmfb vref biera_ota_core
xcmfb vdd vss outp outn vcm vref vcmfb cm_share cm_share_b cm_charge cm_charge_b biera_ota_cmfb
.ends biera_ota

.subckt biera_ota_core vdd vss inp inn outp outn ibias vcmfb vref

* bias reference
* every nmos leg is a self-cascoded stack with both gates on ibias, so each bottom device sits at
* about 0.22 v like the reference, and no separate cascode bias can hold the amplifier dead
xnb1 nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit leg, long for matching
xnb1c ibias ibias nb1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt top sets the 0.22 v split

* pmos bias
xnb2 nb2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2c vbp ibias nb2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of 4 um fingers, l = 4 keeps the tail ratio flat over vdd
xpbc vbp vbp pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops pb near the tail's own vsd

* pmos cascode gate, about 0.18 v
xppc vbpc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 2.5 ua
xrpc vbpc vss vss sky130_fd_pr__res_high_po w=0.35 l=70 $ i x r follows the constant-gm bias, 0.17 to 0.21 v over corners
cw_vbpc vbpc vss 10f $ wire estimate

* first stage
xp0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=4 nf=13 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ 6.5 units: pair 2 x 10 ua, replica 5 ua, steering 7.5 ua
xp1a d1a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=4 ad=29 as=29 pd=200.6 ps=200.6 $ 200 um2 for offset, weak inversion for gm
xp1b d1b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=4 ad=29 as=29 pd=200.6 ps=200.6
xp2a o1a vbpc d1a vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt so the pair keeps 0.2 v at ss, l = 1 for gain
xp2b o1b vbpc d1b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn3a o1a ibias n3a vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two reference tops
xn3b o1b ibias n3b vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn4a n3a ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 10 ua, low gm against the pair's offset
xn4b n3b ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_tail tail vss 10f $ wire estimate
cw_o1a o1a vss 10f $ wire estimate
cw_o1b o1b vss 10f $ wire estimate

* common-mode steering and its replica
* xps takes what the tail gives beyond the pair and the replica; the refresh caps sample vref, so
* the cmfb holds xps at the replica's current density and the output at vcm within a few mv
xps vss vcmfb tail vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=2 nf=3 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 7.5 ua gives the cm loop slew room when xps turns off
xpr vref vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=2 nf=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ same density as xps, vref near 0.4 v leaves its sink room
xnrc vref ibias nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vref vref vss 10f $ wire estimate

* second stage
xn6a outp o1a vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt puts o1 near 0.5 v, between the two stacks
xn6b outn o1b vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp7a outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=4 nf=14 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 7 units, 37 ua sets the rising slew into 2 pf
xp7b outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=4 nf=14 ad=16.24 as=16.24 pd=112.6 ps=112.6
cw_vbp vbp vss 20f $ wire estimate

* miller compensation
xrza o1a za vss sky130_fd_pr__res_high_po w=0.35 l=3 $ above 1/gm6, zero pushed into the left half plane
xrzb o1b zb vss sky130_fd_pr__res_high_po w=0.35 l=3
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pf, gbw near 60 mhz at tt
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends biera_ota_core

* switched-capacitor common-mode feedback
* the sense caps hold vcm - vref, refreshed only in the gap cycles
.subckt biera_ota_cmfb vdd vss outp outn vcm vref vcmfb cm_share cm_share_b cm_charge cm_charge_b
xcsa vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf, well above the xps gate so the cm loop outweighs the array's cm path
xcsb vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcra rag rao sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ equal to the sense cap, halves the error each refresh
xcrb rbg rbo sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsa1 rao vcm cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsa2 rag vref cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsa3 rao outp cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
xsa4 rag vcmfb cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
xsb1 rbo vcm cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsb2 rbg vref cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsb3 rbo outn cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
xsb4 rbg vcmfb cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
cw_vcmfb vcmfb vss 5f $ wire estimate
.ends biera_ota_cmfb

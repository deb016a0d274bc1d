* biera_ota: fully differential two-stage miller amplifier with switched-capacitor cmfb

* ibias is a 5 ua current into the pin, from biera_bias
* the core and the cmfb are separate cells so that a testbench can break the common-mode loop
.subckt biera_ota vdd vss inp inn outp outn vcm ibias cm_share cm_share_b cm_charge cm_charge_b
xamp vdd vss inp inn outp outn ibias vcmfb vref biera_ota_core
xcmfb vdd vss outp outn vcm vref vcmfb cm_share cm_share_b cm_charge cm_charge_b biera_ota_cmfb
.ends biera_ota

.subckt biera_ota_core vdd vss inp inn outp outn ibias vcmfb vref

* bias reference
xnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos bias
* lvt mirrors keep vbp above 0.75 v, so that xnb2 stays in saturation at ss, 1.62 v
xnb2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of 8 um fingers; every pmos mirror keeps that finger

* cascode gate and common-mode reference, 0.11 to 0.16 v
xppc vref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit
xrpc vref vss vss sky130_fd_pr__res_high_po w=0.35 l=45

* fixed part of the first-stage load, taken from a pmos unit
* the whole load current then follows the pmos mirrors, as the tail does, and the common-mode
* amplifier only trims it
xpd nfix vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* first stage
xp0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 4 units, 2 x 10 ua
xp1a d1a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=4 ad=29 as=29 pd=200.6 ps=200.6 $ 200 um2 for offset, weak inversion for gm
xp1b d1b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=4 ad=29 as=29 pd=200.6 ps=200.6
xp2a o1a vref d1a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=161.2 ps=161.2
xp2b o1b vref d1b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=161.2 ps=161.2
xnfa o1a nfix vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 7.5 ua
xnfb o1b nfix vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnca o1a emir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 ua from the cm amplifier
xncb o1b emir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode amplifier
* vcmfb is compared with vref by a pair of its own, so the input common mode, which moves the tail
* by 10 to 20 mv between the refresh and the amplify phase, does not reach the output
xpet etail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpe1 emir vcmfb etail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpe2 eref vref etail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xne1 emir emir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xne2 eref eref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
xn6a outp o1a vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.75 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide and short: o1 near 0.45 v leaves the cascode its margin
xn6b outn o1b vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.75 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
xp7a outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=4 nf=14 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 7 units, 35 ua sets the rising slew into 2 pf
xp7b outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=4 nf=14 ad=32.48 as=32.48 pd=224.58 ps=224.58

* miller compensation
xrza o1a za vss sky130_fd_pr__res_high_po w=0.35 l=3 $ above 1/gm6, zero pushed into the left half plane
xrzb o1b zb vss sky130_fd_pr__res_high_po w=0.35 l=3
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pf, gbw near 60 mhz at tt
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends biera_ota_core

* switched-capacitor common-mode feedback
* the sense caps hold vcm - vref, refreshed only in the gap cycles
.subckt biera_ota_cmfb vdd vss outp outn vcm vref vcmfb cm_share cm_share_b cm_charge cm_charge_b
xcsa vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, well above the xpe1 gate
xcsb vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcra rag rao sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ equal to the sense cap, halves the error each refresh
xcrb rbg rbo sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsa1 rao vcm cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsa2 rag vref cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsa3 rao outp cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
xsa4 rag vcmfb cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
xsb1 rbo vcm cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsb2 rbg vref cm_charge cm_charge_b vdd vss biera_tgate wn=1 wp=2
xsb3 rbo outn cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2
xsb4 rbg vcmfb cm_share cm_share_b vdd vss biera_tgate wn=1 wp=2

* charge balance
* near vref only the nmos of a gate conducts, so an nmos with source and drain on the held plate
* takes back the channel charge that the switch leaves there when it opens; each is drawn below
* half the width of the switches it serves, because its own wiring couples another 0.5 fF from
* the complementary clock onto the plate
xda rag cm_charge_b rag vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb rbg cm_charge_b rbg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc vcmfb cm_share_b vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends biera_ota_cmfb

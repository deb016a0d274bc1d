* biera_bias: constant-gm bias, sources ibias (5 ua at tt) into the amplifier
* pd high (pd_b low) stops the cell and with it the amplifier, which draws only its mirrored currents

.subckt biera_bias vdd vss ibias pd pd_b

* beta multiplier, 2.65 ua a branch at tt
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l = 4 holds the mirror over 1.62 to 1.98 v
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ k = 4
xrs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=80 $ about 37 kohm, sets gm = 1/rs

* start-up
* the long pmos keeps sx high while the core is dead; once vn rises, xs2 pulls sx low and xs3 lets go
xs1 sx vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.5 ua of standing current
xs2 sx vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 vp sx vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* vp to vdd and vn to ground stop both branches and the output mirror; sx is held low so that xs3
* cannot join the two clamps, and xs1's standing current is cut. minimum devices: they carry no current
* when the cell runs, and a few fF on vp and vn is nothing against the 0.5 pf of mirror gates
xs1e s1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with xs1, tens of ohms against its megohm
xpdp vp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn vn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpds sx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the amplifier's bias diode is grounded too: left to float, it decays only in subthreshold and keeps
* its mirrors leaking some 0.3 ua through the second stage into vcm tens of us later
xpdo ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirror
xp3 ibias vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units
.ends biera_bias

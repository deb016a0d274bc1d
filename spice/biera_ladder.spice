* biera_ladder: reference ladder for the flash thresholds
.subckt biera_ladder vladp vladn t0 t1 t2 t3 t4 t5 t6 vss

* unit resistor about 1.25 kohm: 2.85 um wide for matching, head resistance inside every unit
* each end segment is two units plus four in parallel, 9/16 of a four-unit segment
* 28.5 units take 25 uA from the ladder references

* bottom end
xrb0 vladn nb1 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrb1 nb1 nb2 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrb2 nb2 t0 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrb3 nb2 t0 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrb4 nb2 t0 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrb5 nb2 t0 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* t0 to t1
xr00 t0 n0a vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr01 n0a n0b vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr02 n0b n0c vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr03 n0c t1 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* t1 to t2
xr10 t1 n1a vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr11 n1a n1b vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr12 n1b n1c vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr13 n1c t2 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* t2 to t3
xr20 t2 n2a vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr21 n2a n2b vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr22 n2b n2c vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr23 n2c t3 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* t3 to t4
xr30 t3 n3a vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr31 n3a n3b vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr32 n3b n3c vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr33 n3c t4 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* t4 to t5
xr40 t4 n4a vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr41 n4a n4b vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr42 n4b n4c vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr43 n4c t5 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* t5 to t6
xr50 t5 n5a vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr51 n5a n5b vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr52 n5b n5c vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xr53 n5c t6 vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* top end
xrt0 t6 nt2 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrt1 t6 nt2 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrt2 t6 nt2 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrt3 t6 nt2 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrt4 nt2 nt1 vss sky130_fd_pr__res_high_po w=2.85 l=9.7
xrt5 nt1 vladp vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* tap decoupling, 0.2 pf a tap
* kept small so the ladder recovers fast after the comparator capacitors land
xd0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends biera_ladder

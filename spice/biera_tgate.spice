* biera_tgate: transmission gate
.subckt biera_tgate a b en en_b vdd vss wn=2 wp=4
* lvt pair keeps ron flat across 0.3 to 1.3 V at 1.62 V, ss, 0 C
* l = 0.35 is the lvt minimum
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends biera_tgate

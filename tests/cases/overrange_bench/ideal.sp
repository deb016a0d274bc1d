* ideal overrange bench: a known first residue and output common mode in the second conversion
* both move with time around edge 165, so that a reading at another instant is off by tens of millivolts

.param vdd=1.8
.param residue=0.4275 cm=0.002
.param tres={tfirst+165*tclk}

.subckt ideal_ota ref
bvcmfb vcmfb ref v=0.2
.ends ideal_ota

.subckt ideal_mdac ref
binp ota_inp ref v=0.41
binn ota_inn ref v=0.39
xota ref ideal_ota
.ends ideal_mdac

.subckt ideal_analog ref params: residue=0 cm=0
bop outp ref v={0.8+cm+residue/2} + 1e6*(time-{tres})
bon outn ref v={0.8+cm-residue/2} - 0.5e6*(time-{tres})
xmdac ref ideal_mdac
.ends ideal_analog

vcm vcm 0 0.8
xdut 0 ideal_analog residue={residue} cm={cm}

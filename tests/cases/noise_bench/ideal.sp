* ideal noise bench: the noise of a resistor filtered by a capacitor, through a gain stage of known gain
* rnoise against cnoise on the positive input integrates to kT/C at 27 C, less the part beyond 1 GHz,
* and reaches the output times gain. the bench's own vgain is added in series with that input

.temp 27

vcm_src vcm 0 0.8
vainn ainn 0 0
rnoise ainp 0 {rnoise}
cnoise ainp 0 {cnoise}
eoutp outp vcm amp_inp ainn {gain/2}
eoutn outn vcm ainn amp_inp {gain/2}

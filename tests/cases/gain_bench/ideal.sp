* ideal gain bench: known residues at the sampling edges
* the differential output is slope_a x + offset at each conversion's s2, and slope_b times that plus
* offset_b at its s3. it stays flat for 0.1 ns either side of those instants, because the bench rounds
* its reading times to six digits, then moves 20 mv a ns and parks outside 20 ns of them, so that a
* reading one cycle off is wrong by volts

.param vdd=1.8
.param slope_a=5.7 slope_b=5.7 offset=0 offset_b=0 park=-1.0 shift=0 live=1 stuck=0 common=0.8

.param s2c0={slope_a*x0+offset} s2c1={slope_a*x1+offset} s2c2={slope_a*x2+offset}
.param s3c0={slope_b*s2c0+offset_b} s3c2={slope_b*s2c2+offset_b}
.param t2c0={tfirst+65*tclk+shift} t3c0={tfirst+80*tclk+shift}
.param t2c1={tfirst+165*tclk+shift}
.param t2c2={tfirst+265*tclk+shift} t3c2={tfirst+280*tclk+shift}

.subckt ideal_residue ref
vdiff diff ref pwl(0 {park}
+ {t2c0-21n} {park} {t2c0-20n} {s2c0-0.4} {t2c0-0.1n} {s2c0} {t2c0+0.1n} {s2c0} {t2c0+20n} {s2c0+0.4} {t2c0+21n} {park}
+ {t3c0-21n} {park} {t3c0-20n} {s3c0-0.4} {t3c0-0.1n} {s3c0} {t3c0+0.1n} {s3c0} {t3c0+20n} {s3c0+0.4} {t3c0+21n} {park}
+ {t2c1-21n} {park} {t2c1-20n} {s2c1-0.4} {t2c1-0.1n} {s2c1} {t2c1+0.1n} {s2c1} {t2c1+20n} {s2c1+0.4} {t2c1+21n} {park}
+ {t2c2-21n} {park} {t2c2-20n} {s2c2-0.4} {t2c2-0.1n} {s2c2} {t2c2+0.1n} {s2c2} {t2c2+20n} {s2c2+0.4} {t2c2+21n} {park}
+ {t3c2-21n} {park} {t3c2-20n} {s3c2-0.4} {t3c2-0.1n} {s3c2} {t3c2+0.1n} {s3c2} {t3c2+20n} {s3c2+0.4} {t3c2+21n} {park})
bop outp ref v={common+stuck/2} + {live}*v(diff)/2
bon outn ref v={common-stuck/2} - {live}*v(diff)/2
.ends ideal_residue

xdut 0 ideal_residue

* ideal offset bench: known input, residues and reference span at the edges that sample them
* each moves 1 mv a ns around its own instant, so that a reading one cycle off is 50 mv out

.param vdd=1.8
.param input=0.14693 first=0.1201 second=-0.0312 span2=0.8900 span3=0.8906
.param t1={tfirst+50*tclk} t2={tfirst+65*tclk} t3={tfirst+80*tclk} tmiddle={tfirst+72.5*tclk}

bvinp vinp 0 v={0.8} + ({input} + 1e6*(time-{t1}))/2
bvinn vinn 0 v={0.8} - ({input} + 1e6*(time-{t1}))/2
bvrefp vrefp 0 v={0.8} + (time < {tmiddle} ? {span2} + 1e6*(time-{t2}) : {span3} + 1e6*(time-{t3}))/2
bvrefn vrefn 0 v={0.8} - (time < {tmiddle} ? {span2} + 1e6*(time-{t2}) : {span3} + 1e6*(time-{t3}))/2

.subckt ideal_dut ref
bop outp ref v={0.8} + (time < {tmiddle} ? {first} + 1e6*(time-{t2}) : {second} + 1e6*(time-{t3}))/2
bon outn ref v={0.8} - (time < {tmiddle} ? {first} + 1e6*(time-{t2}) : {second} + 1e6*(time-{t3}))/2
.ends ideal_dut

xdut 0 ideal_dut

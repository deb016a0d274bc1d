* ideal start-up bench: bias currents of known settling on the two supply ramps
* each bias current is zero until its start, then rises as ibias (1 - exp(-t/tau)) and may carry a
* flat kick of kick amperes for kicklen after its start. the slow copy uses the same names with a 2.
* creep adds a current that grows linearly to creep at the end of the run, and leak one that follows
* the supply, leak at the full supply. each supply feeds a load
* that scales with its voltage, isupply at the full supply. the 1 gohm keepers hold a node when a
* test drops the source beside it

.param vdd=1.8
.param ibias=5u start=1.5u tau=0.4u kick=0 kicklen=1u creep=0 leak=0 isupply=120u
.param ibias2=4u start2=48u tau2=1.5u kick2=0 kicklen2=1u isupply2=90u

* fast ramp
vdd vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rkeepdd vdd 0 1g
bsupply vdd 0 i={isupply}*v(vdd)/{vdd}
bfast 0 ib i={ibias}*(1 - exp(-max(time - {start}, 0)/{tau}))
ikick 0 ib pwl(0 0 {start} 0 {start+1n} {kick} {start+kicklen} {kick} {start+kicklen+1n} 0)
bcreep 0 ib i={creep}*time/100u
bleak 0 ib i={leak}*v(vdd)/{vdd}
rkeep ib 0 1g
vsense ib ibias 0
rload ibias 0 10k

* slow ramp
vdd2 vdd2 0 pwl(0 0 1u 0 {1u+tslow} {vdd})
bsupply2 vdd2 0 i={isupply2}*v(vdd2)/{vdd}
bslow 0 ib2 i={ibias2}*(1 - exp(-max(time - {start2}, 0)/{tau2}))
ikick2 0 ib2 pwl(0 0 {start2} 0 {start2+1n} {kick2} {start2+kicklen2} {kick2} {start2+kicklen2+1n} 0)
rkeep2 ib2 0 1g
vsense2 ib2 ibias2 0
rload2 ibias2 0 10k

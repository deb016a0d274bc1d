* ideal powerup deck: a bias current of known rise and output common modes of known value
* the bias device is a level-1 pmos under the instance path that the deck probes; its overdrive rises
* from 0 at 2 us to 0.2 v at tbias as a straight line, so its current is 4 ua times the square of that
* fraction. conversion j starts at tpower, and the output common mode is cm_first + cm_step j +
* cm_instant (k - 2) at cycles 65, 80 and 95 (k = 2, 3, 4), moving 0.1 mv a ns around them

.param vdd=1.8
.param tbias=12u cm_first=0.003 cm_step=-0.001 cm_instant=0.0005 live=1
.param t0={tedge+tpower} period={100*tclk}

vvdd vdd 0 {vdd}
rvinp vinp 0 1k
rvinn vinn 0 1k
vvcm vcm_src 0 0.8
rshare cm_share 0 1k
rcharge cm_charge 0 1k
rrst rst_n 0 1k

bconversion conversion 0 v=floor((time-{t0})/{period})
bphase phase 0 v=time-{t0}-{period}*v(conversion)
binstant instant 0 v=max(0, min(2, floor((v(phase)-57.5*{tclk})/(15*{tclk}))))
bdrive drive 0 v={live}*0.2*max(0, min(1, (time-2u)/({tbias}-2u)))

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b ideal_pmos w=10u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt
.model ideal_pmos pmos level=1 vto=-0.5 kp=2e-5 lambda=0

.subckt ideal_bias drive
vsupply high 0 1.8
bgate gate 0 v=1.8-0.5-v(drive)
vdrain low 0 0
xp3 low gate high high sky130_fd_pr__pfet_01v8_lvt
.ends ideal_bias

.subckt ideal_analog conversion phase instant drive
xbias drive ideal_bias
ribias ibias 0 1k
bop outp 0 v=0.8 + {cm_first} + {cm_step}*v(conversion) + {cm_instant}*v(instant)
+ + 1e5*(v(phase)-(65+15*v(instant))*{tclk})
bon outn 0 v=0.8 + {cm_first} + {cm_step}*v(conversion) + {cm_instant}*v(instant)
+ + 1e5*(v(phase)-(65+15*v(instant))*{tclk})
.ends ideal_analog
xdut conversion phase instant drive ideal_analog

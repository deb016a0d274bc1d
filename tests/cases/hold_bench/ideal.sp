* ideal hold bench: known residues and comparator gates
* the differential output of each copy is its residue at edge 65 and moves 1 mv a ns around it, and
* each comparator gate pair holds divider x (input - threshold) at 1 ns before edge 53, so that a
* reading at another instant is off by tens of millivolts. the switch gates fall through half the
* supply the given delays after the sampling edge

.param vdd=1.8
.param held=0.4275 step=0.4275 divider=-0.8 suberror=0
.param top_delay=0.8n gate_delay=0.6n vin_delay=2.0n mux_delay=2.5n sig_delay=2.2n
.param tres={tfirst+65*tclk} tgate={tfirst+53*tclk-1n}

.subckt ideal_comparator ref params: gate=0
bgp gp ref v={0.8+gate/2} + 0.5e6*(time-{tgate})
bgn gn ref v={0.8-gate/2} - 0.5e6*(time-{tgate})
.ends ideal_comparator

.subckt ideal_gate out ref params: delay=0
vgate out ref pwl(0 {vdd} {tsample+delay-0.1n} {vdd} {tsample+delay+0.1n} 0)
.ends ideal_gate

.subckt ideal_subadc ref params: vin=0 scale=1 error=0
xgate c_gate_en ref ideal_gate delay={gate_delay}
xsig c_sig_en ref ideal_gate delay={sig_delay}
xmux mux_in_en ref ideal_gate delay={mux_delay}
xcmp0 ref ideal_comparator gate={scale*(vin+0.75)}
xcmp6 ref ideal_comparator gate={scale*(vin-0.75+error)}
.ends ideal_subadc

.subckt ideal_mdac ref
xtop a_top_on ref ideal_gate delay={top_delay}
xvin a_vin_on ref ideal_gate delay={vin_delay}
.ends ideal_mdac

.subckt ideal_analog ref params: residue=0 vin=0 scale=1 error=0
xmdac ref ideal_mdac
bop outp ref v={0.8+residue/2} + 0.5e6*(time-{tres})
bon outn ref v={0.8-residue/2} - 0.5e6*(time-{tres})
xsub ref ideal_subadc vin={vin} scale={scale} error={error}
.ends ideal_analog

xheld 0 ideal_analog residue={held} vin={vhigh} scale={divider} error=0
xstep 0 ideal_analog residue={step} vin={vhigh} scale={divider} error={suberror}

Design notes
============

Design failures met while the circuit was built and drawn, each with its cause and its fix. Figures are
from schematic runs of ``signoff sim`` at the corner named.

Residue amplifier and bias
--------------------------

Amplifier dead at start-up
   The NMOS cascode bias came from vbp, and vbp came from a branch cascoded by that same bias, so a
   state with no current held. Every NMOS leg is now a self-cascoded stack with both gates on ibias.

Output common mode off by up to ±130 mV across corners
   The ratio of tail to load current drifted with the supply, because the PMOS mirrors were short and
   their fingers had different widths. PMOS mirrors of L = 4 µm built from equal 4 µm fingers bring
   the error within a few millivolts.

Output common mode 65 mV low at the fast corner
   The replica that sets the CMFB reference sat at about 0.18 V and crushed its current sink. A
   weak-inversion lvt replica raises the reference to about 0.4 V.

Settling of 473 ns at the slow corner
   A 280 mV common-mode swing during the step drove the output into the rail, and the common-mode
   loop could correct only with its 2.5 µA steering current once that device was off. The steering
   current is now 7.5 µA and the second stage runs at 37 µA, which gives 214 ns.

First stage gain of only 48 dB
   The NMOS loads sat at 0.13 V in triode and the PMOS cascode was short. Wider self-cascode top
   devices and L = 1 µm cascodes restore the gain, 98 dB open loop at the typical corner.

pfet_01v8 unusable as the input pair
   Its threshold of about 1.0 V at long channel leaves no tail headroom at 0.40 V input common mode
   and 1.62 V. The pair is pfet_01v8_lvt of 200 µm² a device, above the 100 µm² the offset budget needs.

Self-cascode bottoms near triode
   In a self-cascoded NMOS leg the bottom device has Vds equal to its own Vgs less the Vgs of the lvt
   top device, so its margin is about the difference of the two thresholds, which is near zero at the
   fast corner and hot. Several legs sat 1 to 44 mV above Vdsat, and the input pair 9 mV. Plain long
   mirrors replace the stacks, every PMOS mirror is lvt, and the cascode gate comes from a half unit
   into res_high_po at 0.11 to 0.16 V. Every amplifier device now keeps at least 116 mV of margin at
   the three corners and six crossings, with ±0.4 V of differential output.

Output common mode follows the input common mode
   With the CMFB steering device on the tail, the CMFB gate had to follow the tail, so the output
   common mode moved with the summing node, which rises 8 to 17 mV between the refresh gap and the
   amplify phase. Larger sense capacitors alone left +17 and +20 mV at the slow and fast corners. A
   separate common-mode amplifier now compares the CMFB gate with vref and trims the first-stage load.

Error amplifier into the tail
   Fed into the tail, the common-mode amplifier had to balance the tail current against twice the
   load, a small difference of PMOS and NMOS mirror currents, which spread the DC output common mode
   over ±8 to 13 mV across corners. The whole load current now comes from PMOS units, and the output
   common mode sits at 0.799 to 0.805 V.

Common-mode phase margin of 22 to 26°
   A 4:1 mirror from the common-mode amplifier into the whole load put a pole of about 1.5 pF at its
   mirror node. The load is now a fixed part from a PMOS unit plus a 1:1 trim.

False operating point in the stability bench
   The bench's DC source for the CMFB node could drive it above vdd and turn on the PMOS of an open
   CMFB switch. The source is now clamped inside the rails.

Output common mode 74 mV low in the settle bench at ff, 1.98 V, R and C high
   The settle bench starts from an operating point with every CMFB switch open, in which the CMFB gate
   floats about 0.29 V above vref and holds both outputs at ground. The fast refreshes then pull the
   gate below ground, and the outputs come up only 1.46 µs into the run at this crossing, against
   0.92 µs at the fast corner and 0.95 µs at typical, because its bias current is the lowest
   (first-stage tail 19.0 µA, against 30.3 µA at fast) and its capacitors the largest. By then the 15
   fast refreshes are over, and only one recharge of the refresh capacitors follows, so the sense
   capacitors carry most of the start-up charge through the amplification. The common-mode amplifier
   itself is balanced, with vcmfb 0.2 mV below vref at the end of the amplification (−0.7 mV at fast,
   +0.9 mV at typical), and vref is 135 mV, between the 126 mV of typical and the 161 mV of fast. A
   copy of the bench with 25 fast refreshes and the rest of its sequence 1 µs later ends at +3.2 mV at
   the same crossing, so the error belongs to the bench's warm-up and not to the amplifier. The
   sequencer refreshes every four cycles through the first track, and the converter was not run at this
   crossing. Schematic runs of the settle bench at nominal mismatch.

Output common mode spread by mismatch
   The common-mode amplifier trims the first-stage load with its own branch current through the 1:1
   mirror from xne1 into xnca and xncb, and its pair (xpe1, xpe2) has only 45 µS at the fast corner.
   Any current error in the balance of tail (xp0), fixed load (xpd, xnd, xnfa, xnfb) and trim is
   referred to vcmfb through that transconductance, and the sense capacitors carry vcmfb − vref to the
   output one to one. DC runs of the amplifier's schematic core with an ideal CMFB, shifting one
   threshold at a time by 1 mV, give the sensitivities below. With the kit's threshold mismatch
   coefficients they add up to a standard deviation of 6.7 mV at the fast corner, 6.9 mV at typical and
   7.3 mV at slow, and xne1, xpd and xp0 carry nearly two thirds of the variance.

   .. list-table::
      :header-rows: 1

      * - Device
        - Type, W × L
        - σ of Vt
        - Output common mode per mV of Vt
        - σ at the output, fast
      * - xne1
        - nfet_01v8_lvt, 8 × 2 µm
        - 1.36 mV
        - 2.7 mV
        - 3.6 mV
      * - xpd
        - pfet_01v8_lvt, 16 × 4 µm
        - 1.36 mV
        - 2.4 mV
        - 3.2 mV
      * - xp0
        - pfet_01v8_lvt, 64 × 4 µm
        - 0.68 mV
        - 3.2 mV
        - 2.2 mV
      * - xnca, xncb
        - nfet_01v8_lvt, 8 × 2 µm
        - 1.36 mV
        - 1.4 mV
        - 1.9 mV each
      * - xpe1, xpe2
        - pfet_01v8_lvt, 16 × 2 µm
        - 1.93 mV
        - 0.9 mV
        - 1.7 mV each
      * - xnd
        - nfet_01v8, 16 × 8 µm
        - 0.30 mV
        - 5.1 mV
        - 1.5 mV
      * - xpet
        - pfet_01v8_lvt, 16 × 4 µm
        - 1.36 mV
        - 0.8 mV
        - 1.1 mV

   The schematic settle bench at the fast corner with the mismatch samples of seeds 1 to 10 (as
   ``signoff sim`` draws them) ended −9.3 to +24.2 mV from vcm, four of them past 10 mV, against
   +4.7 mV at nominal mismatch. In each sample vcmfb − vref agreed within 0.4 mV with the sum of the
   sensitivities times the sample's threshold shifts. The rest of each figure, 4.0 to 8.2 mV (5.4 mV at
   nominal mismatch), is the sense capacitors' own charge error. The converter's ten samples at the
   fast corner (−5.7 to 27.5 mV) are another draw of the same devices and fit the same spread. Larger
   mirror devices narrow it only slowly: xne1, xne2, xnca and xncb at 16 × 4 µm bring the standard
   deviation at fast from 6.7 to 5.4 mV in the same DC runs, and xpd and xp0 remain. The amplifier is
   kept, and the thresholds row through the amplifier path (``thresholds_output_cm``) now covers output
   common modes of 0.70 and 0.85 V at the slow corner, where it gives 4.5 and 3.5 mV on the schematic
   at nominal mismatch. A sweep of the same bench at the slow corner gave 4.5, 3.5, 3.5, 3.5, 3.5 and
   3.5 mV at 0.70, 0.72, 0.76, 0.80, 0.83 and 0.85 V.

DAC switches released with the summing node
   When an array left the amplifier, its DAC switches opened on the same edge as its summing-node
   switches and, at the reference levels, turned off first. Their channel charge, about 2.5 mV a DAC
   level on the amplifier inputs, was trapped there until the next array joined and entered the next
   residue about 3.3 times larger, so the ±0.95 V inputs landed one code inside their ideal codes at
   the typical and fast corners (1.40 LSB of DC error at fast). The first driver stage of every DAC
   bit is now an and-or-invert cell that keeps the bit on until the delayed amplify control of its
   array falls. A shortened convert run at the fast corner then gave codes 25 and 999 and residue
   errors below 1 mV.

Sub-ADC
-------

Hysteresis from the SR latch
   The NAND latch's input capacitance depends on its held state, so the StrongARM favoured its
   previous decision by about 8 mV at comparator 3. Two inverters now sit between each StrongARM
   output and the latch.

New mismatch draws in the sub-ADC
   In the CI run of commit 34d0b19 the thresholds row's worst sample was 15.5 mV (slow, sample 23,
   comparator 6) against 9.5 mV before. The sub-ADC netlist gained its release delay cells and two NOR
   gates ahead of the comparators, and a fixed-seed sample draws each device's mismatch in netlist
   order, so every sample is a new draw of the comparators. The same circuit with the delay cells listed
   after the comparators gave 3.5 to 9.5 mV over its 30 samples (``signoff sim``, slow, schematic), and
   comparator 6 within −6.5 to 3.5 mV. The netlist is kept in its first order, and 15.5 mV stays within
   the 18 mV that the threshold budget gives the comparators' offset.

Kickback through shared taps
   Each tap carries the p side of one comparator and the n side of another. Comparators whose gates
   sit far from vcm kick the taps unequally, which squeezed the thresholds toward the centre by up to
   18 mV with 1 pF of tap decoupling, and more decoupling slowed the recovery after the capacitors
   land. Each side of each comparator now reaches its tap through its own 10 kΩ and 0.5 pF filter,
   and the ladder decoupling is 0.2 pF.

Unequal tap-switch resistance
   A comparator's own strobe kick dropped across tap switches of different resistance at the high and
   low taps, a gain-like threshold error. Tap switches of wn = 3 µm and wp = 9 µm balance them; larger
   switches were worse, because their junction charge slows the tap recovery.

Sequencer and converter
-----------------------

d_cosim output ports wider than 32 bits
   With the sequencer's 78 outputs in one vector, ngspice hung from the first time step (33 to 63
   bits) or received wrong bits (64). The d_cosim wrapper, ``rtl/biera_cosim.sv``, splits the outputs
   into three ports of 26 or 27 bits.

Input held for a whole cycle after the sampling edge
   The bottom plates of A, the multiplexer's input switches and the comparators' signal switches stayed
   on the input until cycle 51, one cycle after the top plates and comparator gates opened. When the
   input moved in that cycle, the floating top plates of A followed it down to where the summing-node
   switches conduct, and the sample lost charge. The hold bench on the earlier circuit (typical corner,
   input stepped from +0.95 V to −0.95 V 5 ns after the sampling edge) gave a first residue 18.5 LSB
   below that of the held copy, referred to the input. The three controls now open on the sampling edge
   itself, and each driver releases its switches through two delay cells and a NOR gate, as the
   feedback switches already did, so that they open about 1 to 2 ns after the top plates. The same bench
   now gives 0.00 LSB at the three corners, with the input switches through half the supply 4.5 ns
   after the edge at the slow corner. The comparators' own sample was never at risk, because their gate
   charge is fixed when the gate switches open and the bottom plates go to the taps before the strobe
   (0.12 mV on the earlier circuit).

Overrange leaves the output common mode 200 mV low
   With +1.5 V at the input the first residue rails (outp at 1.6 V, outn at 1 mV). At cycle 67 the
   output short and the gap share close, and the first stage still holds its railed differential on
   its Miller and second-stage gate capacitances (o1b at 1.15 V against 0.47 V in normal operation), so
   the second stage's NMOS on the outn side pulls both shorted outputs to 30 mV. The sense capacitors
   carry that drop onto the CMFB gate, which goes to −0.49 V, where the junctions of its switches
   conduct and take charge off the sense and reference plates. The overrange bench (typical corner,
   extracted core) shows it: the next conversion's first residue was still right (−0.003 LSB against
   the run without the overrange), but its output common mode was 200 mV low. Resetting the amplifier
   inputs in the gap shares, tried first, made the input differential zero (0.18 V to 0.1 mV) but left
   the output common mode in the share at −0.78 V and the next conversion's at −199.8 mV, because the
   first stage's outputs keep their differential with equal inputs. The sequencer now flags a clamped
   code as overrange and refreshes the CMFB every four cycles through the next track, as after reset,
   which restores the held charge before the next sampling instant. The same bench then gives −0.055,
   −0.074 and −0.024 LSB and −1.9, −1.9 and −2.6 mV at typical, slow and fast. The CMFB gate still goes below ground during the clamped conversion itself.
   Equalising the first-stage outputs while the output short is closed would remove that, but it needs
   a switch inside the drawn amplifier, and it is not done.

First conversion after reset is wrong
   At zero input the first conversion after reset gave codes 452 and 571 in two runs, and the second
   gave 512. A run of the first three conversions at zero input (typical corner, schematic, outside
   CI) with the sequencer's fast refresh taken out shows the cause. Reset leaves the CMFB gate at
   600 mV, far above its working level of about 364 mV, so both outputs sit at 5 mV through the whole
   first track, and the refresh capacitors, charged only in the amplify windows, pull the gate down
   only during the first conversion. That conversion gave code 570, and the output common mode was
   still 470 mV during the second track. With the refresh every four cycles during the first track,
   as the sequencer now does, the output common mode reaches 832 mV by the first sampling instant,
   within 2 mV of later conversions at the same cycle, and the first code at zero input is 512. The
   first code after reset is still flagged invalid, because the run covers one corner and one input,
   and the convert bench runs that conversion as a warm-up.

A weight slip that the logic cases did not see
   With inputs on a regular 1/32 V grid, a third weight of 64 in place of 63 changed no code, because
   every input landed in the middle of a code bin. The cases are now 64 inputs drawn with a fixed seed
   plus −1, 0 and +1 V, and the logic bench also checks the estimate before rounding.

Icarus Verilog limits met by the logic benches
   A function named ``within`` gave only a syntax error, because that is a SystemVerilog keyword. Whole
   rows of an unpacked array could not be assigned, automatic declarations were refused inside an
   ``always`` block, and a function returning a string through a ternary returned garbage. The checks
   use automatic tasks with element loops and plain ``if`` statements.

Flow figures
   The detailed router prints "Number of violations = 0." with a trailing period, which the first
   reader of the log rejected. The flow's final report gives only the setup slack, so the hold slack
   is read from the flow's metrics of the final stage.

Sequencer power left out of the power row
   The converter decks run biera_ctrl under d_cosim, which draws nothing in ngspice, so the power row
   summed only the analog supply and the references. The convert bench now routes the sequencer at the
   typical corner with the flow bench's script, replays the converter run's decisions on the routed
   netlist in Icarus over the 17 conversions over which the analog power is averaged, and reads the
   power from OpenSTA with the flow's parasitics and the typical Liberty. On commit 5585ca8 that gave
   250.56 µW for the sequencer and 518.02 µW in all against the 500 µW limit (convert bench at typical,
   extracted core). The clock tree of clkbuf_16 cells with 15 dummy loads took 122.05 µW, and all 132
   flip-flops took every edge, 109.35 µW, although most of them hold for tens of cycles of a conversion.
   Six latch-based clock gates (sky130_fd_sc_hd__dlclkp_1) now pass an edge to each group only where it
   may change: the counter, the decisions, the result, the DAC levels, the idle counter, and the switch
   phases, whose gate opens where the next phases differ from the held ones. The flow builds the tree of
   clkbuf_2 cells with no dummy loads and no delay buffers. The same bench then gave 65.42 µW for the
   sequencer and 332.87 µW in all, with every other figure of that bench unchanged. The gated sequencer
   matched the previous one on every output at every cycle in an Icarus run of 400,000 cycles with
   random decisions and lp, en and reset changed at random (run outside CI). Flow variants, each
   replaying the ideal model's decisions for the convert deck's inputs: gates on every group but the
   switch phases, 136 µW; with the clkbuf_2 tree and no dummy loads, 81.6 µW; the switch phases gated
   too, 73.5 µW; without the delay buffers, 65.4 µW (in use); a tree on the ungated clock alone, 62.7 µW
   with the setup slack down from 0.68 to 0.36 ns (dropped).

20 kS/s mode and power-down
---------------------------

Power-cycling at the full clock chosen over a scaled bias
   Two ways to 20 kS/s were weighed. A bias scaled by ten with a clock slowed by ten keeps every
   block running, but the amplifier sets its cascode reference and its Miller zero with resistors
   (xrpc and xrza/xrzb inside the drawn amplifier), so a tenth of the current would need switched
   resistors in the drawn cell or a second amplifier, and every held charge would have to last ten
   times longer. At the full clock the converter draws 267.6 µW, 236 µW of it from vdd, nearly all
   static in the bias and amplifier (127 µA), and 31 µW in the ladder. A conversion needs the
   amplifier from the first amplification (cycle 55) to the last (95) and the ladder from the first
   tap phase (52) to the last strobe (98), so a converter that powers both down between conversions
   and wakes them in the track draws an estimated 236 µW × 0.1 + 31 µW × 0.06 = 25.5 µW at 20 kS/s,
   leakage aside. The bias wakes fast enough for that: in an exploratory run of the bias cell, the
   amplifier and its CMFB alone (schematic, not kept), the bias current came within 1 % of its final
   value 0.43 to 0.53 µs after the power-down was released, against the 2.75 µs between the start of
   the track and the first amplification. That settled the choice: the bias cell has a power-down,
   the ladder a switch at each end, and the sequencer idles for 900 cycles after each conversion.
   The converter run at 20 kS/s in the CI run of commit a4a0b96 (extracted core) drew 24.6 µW at
   typical, 19.2 µW at slow and 40.1 µW at fast. Estimate and run count the analog part alone. The
   sequencer's clock runs through every gap and with en low, and with the sequencer counted the
   converter fails the mode's 40 µW row and the 1 µW row with en low. No fix is made yet; the item is
   open in ``signoff/pending``.

CMFB charge lost at every wake
   In the same exploratory run, with the outputs held at vcm through the power-down and released at
   the wake, the output common mode settled 132 to 288 mV below vcm after the wake (slow to fast).
   While the bias returns, the common-mode reference (vref) lags the PMOS bias, the loop drives the
   outputs up to about 1.04 V and then down to 10 mV, and the sense capacitors carry that onto the
   CMFB gate, which reaches −0.42 to −0.52 V. The junctions of its switches conduct there, as in the
   overrange case above. Holding the outputs for 1 µs past the wake still left them 51 mV low at
   typical. A woken conversion now refreshes the CMFB every four cycles of its track, as after reset.
   In the same exploratory deck the output common mode then ended within 0.7 mV of a run without the
   power-down at the three corners (−7.0 against −6.3 mV at typical). The CMFB gate still goes below
   ground for a moment at every wake (−0.33 to −0.50 V at slow in the review's runs), and the refresh
   is what restores its charge.

Milliamperes from vcm after a long power-down
   While the amplifier is off nothing drives its first-stage outputs but leakage. Over milliseconds
   they rise until the NMOS second stage conducts, and with array B's switches holding the outputs at
   vcm, as the sequencer first did through any idle stretch, that stage drew 0.34 mA from vcm after
   20 ms at typical, and 2.8 mA in the operating point (review finding M1, schematic runs outside
   CI). In a 45 µs gap the first stage rises only to about 0.15 V. The sequencer now holds the
   outputs only in a 20 kS/s gap. While en is low they are left to float, the second stage pulls them
   towards ground and no current flows. The bias cell also grounds the amplifier's bias input while
   it is off: left to float, that node decayed only in subthreshold and kept the mirrors leaking
   about 0.3 µA through the second stage into vcm tens of microseconds after the power-down.

Comparator latches balanced in the standby deck's operating point
   The standby deck starts from an operating point in which every comparator's NAND latch sat
   balanced at 0.91 V, which drew 0.73 mA at the fast corner and held it through 100 ms of large
   time steps. A current of 1 mA out of each comparator output for the first 50 µs now sets every
   latch. The converter decks do not meet this, because the first strobe sets every latch.

A time step too small in a 20 kS/s gap
   The converter run at 20 kS/s stopped at the typical corner 442.8 µs in, in the idle stretch after
   conversion 9, with a time step of 2.5 × 10⁻²⁰ s on the supply's branch; slow and fast ran through.
   With the amplifier's bias input grounded while it sleeps, several of its nodes are held only by
   leakage. The deck now places 1 TΩ from every node to ground (the rshunt option), which draws about
   1 pA a volt, and the same run then finished with the same codes as a run without the grounded bias
   input (mode power 24.60 against 25.07 µW, the difference being the mirrors' leakage into vcm that
   the grounded input removes).

A frame of 999 cycles
   The counter held at 0 only while the next cycle was also idle, so the cycle that ended the idle
   stretch took the counter straight to 1. A woken conversion had no cycle 0 of its own and a frame
   was 999 cycles. The logic bench's check of the spacing of code_valid at 20 kS/s found it. The
   counter now holds while the current cycle is idle, so the stretch is exactly 900 cycles and is
   followed by a whole conversion.

Model
-----

Gain-error check of the model
   The first check compared the code error with ε·165 mV at a single input, and missed by up to
   0.1 LSB, because the remainder of the last decision (up to ±0.35 LSB) is as large as the effect.
   The check now fits a line to the code error over the whole segment of the first decision and reads
   it at the 165 mV point, within 0.03 LSB of the prediction.

Feedback factor of the model
   The first model took β from the stability bench as the loop gain over the open-loop gain at 10 Hz,
   which gave 0.10. At that frequency the bench's DC hold path takes over the feedback, while over the
   closed-loop band β is 0.13, so the model scaled offset and amplifier noise by a 31 % larger noise
   gain than .noise shows. β now comes from the noise run's noise gain. ENOB moved from 9.62 to 9.64
   bits at typical, and no model code of the 17 converter inputs moved at any corner.

Where the amplifier's gain is set
   With the first-stage cascodes drawn at the minimum length of 0.35 µm the drawn amplifier still gave
   80.8 dB at the fast corner, and with the second stage at 0.35 µm 80.5 dB, so the first stage's
   output resistance is set by its NMOS loads rather than its cascodes. Only a short input pair
   (0.35 µm, 62 dB at fast) drops the gain well below the 80 dB row, and that slip is the planted
   fault input_pair_short.

Model offset in mismatch samples
   With mismatch at the slow corner the model parted from the transistors by up to 3 LSB on every
   code, because its only offset was the amplifier's input offset from the stability run. That run
   lists the amplifier first, while the converter deck lists the sequencer and then biera_analog, and
   a fixed-seed sample draws the devices in netlist order, so the stability run's amplifier is not the
   converter's. The offset block run places biera_analog exactly as the converter deck does and
   measures each array's whole output offset. In seven samples (``make review``) the offsets of A and
   B stayed within 4.5 mV of each other while they spread from −22 to +21 mV, which points to the
   amplifier's own offset (about 3 mV at its input) rather than to the switches, whose injection
   would differ between the arrays. The stability run's offsets in the same samples were −0.7 to
   +1.2 mV. With the offset run the model agrees within 1 LSB in every sample.

Sources of the model's parameters
   The convert bench names the block runs that each model parameter rests on by moving a run's
   figures a little and seeing which parameters follow. Moving all the array run's figures by the
   same relative amount left every segment share unchanged, because a share is one of those figures
   over another, so the shares of array A were printed as set in the model. Each figure is now moved
   alone.

Drawn capacitor array
---------------------

MIM spacing to a metal 3 mesh
   A vss mesh in metal 3 around every unit broke Magic's capm.11 rule, which keeps a MIM capacitor
   1.34 µm from any other metal 3. KLayout's deck does not flag it. The shields moved to metal 2 over
   the gaps, and the bottom-plate tracks to metal 1 underneath.

Metal 2 via pads too close
   Tracks in metal 2 with 0.4 µm via pads on a 0.44 µm pitch left 0.09 µm between pads against the
   0.14 µm rule. The tracks are now in metal 1, with only the landing pads in metal 2.

First GDS at twice the size
   In batch Magic, ``box values`` is not in internal units unless ``units internal`` is set, so the
   first array came out twice as large. The layout script sets the units before it draws.

Ratio rounded to six digits
   ngspice's ``$&vector`` substitution keeps about six significant digits, so 5.699996 printed as
   5.7, which would pass or fail the 5.70 limit by rounding alone. The ratio deck copies each result
   into a plot of its own and builds its vectors element by element.

Summing strap beside the other array
   With the rows ordered ap, an, bp, bn repeating, a summing-node strap ran beside rows of the other
   array, whose bottom plates sit on the amplifier output while it amplifies. The ratio row cannot see
   this coupling, because it measures each half-array's own nets, but the settle step moved by
   +0.9 %. A fully alternating order moved it by −0.33 %. Array A now holds the outer eight rows and
   array B the inner eight, with grounded metal 4 and metal 5 shields where they meet, which leaves at
   most 0.04 fF from a summing node to the other array's bottom plates.

Drawn ratio at 5.6999 with the wiring alone
   The wiring alone put Cs/Cf at 5.6999, with no margin under 5.70. Each cf unit's bottom-plate strip
   is widened by 0.2 µm under the summing strap, which adds about 0.16 fF to every Cf alike and brings
   the extracted ratios to 5.691 to 5.696 at the three corners.

Drawn amplifier
---------------

Finger widths of the mirrors
   The layout first drew xp0 with 8 µm fingers where its mirror unit had 4 µm, and the mirror error
   moved the extracted output common mode by 28 mV. Schematic and layout now share 8 µm fingers for
   every PMOS mirror.

Dummy switch wiring
   The CMFB switches' dummies, drawn like ordinary devices, had their source and drain risers beside
   the clock riser and coupled 1.4 fF onto the held plates, more than the dummies' own channel charge.
   One riser now runs further out, which leaves about 0.5 fF, and the dummies are drawn below half the
   switch width to offset the rest.

Port labels off the metal
   Labels placed half off a trunk were moved by Magic onto bare substrate, which broke LVS. They now
   sit inside the trunk metal.

MIM bounding box
   Magic's bounding box of a MIM capacitor is smaller than its plate, so a via 3 placed 1.2 µm from
   the plate broke capm.11 (1.34 µm). The via moved further out.

Short gate contacts
   Unused gate contacts of short devices fell below the metal 1 minimum area and are widened.

Open-loop gain deck at the slow corner
   With 1 ns edges the transient of the open-loop gain deck stopped on a time step at the slow corner,
   at the tolerance the deck needs. Edges of 5 ns run.

Benches
-------

Device bypass in switched-capacitor benches
   ngspice's device bypass, which skips the model evaluation of a device whose terminals barely
   moved, cut the convert bench's run time by about a seventh with the same codes on a short run, but
   moved array A's residue gain in the gain bench from 5.6991 to 5.7472 and its offset by 1.3 mV.
   Neither bench uses it.

Sub-ADC load on the gain bench
   Loading the gain bench with the real sub-ADC in place of 0.3 pF ideal capacitors raised the cost of
   a point by about 75 %, because the seven comparators and their drivers are evaluated at every
   step. The sine clock of the convert bench brought the growth to about 53 %. A relaxed XSPICE
   truncation tolerance was faster again but moved array B's gain by 0.023 %, and is not used.

Clock corners in the converter runs
   A trapezoidal clock puts four breakpoints in every 50 ns cycle, and ngspice restarts its step at a
   tenth of the last one after each, so the quiet cycles of a conversion cost about 27 points each.
   A sine clock has no corners, but the sequencer then saw its edge only at the first time point past
   the threshold, up to one step late (5 to 10 ns of spread at 5 and 20 ns maximum steps). One
   breakpoint 0.1 ns after each rising crossing fixes the edge and costs about three points a cycle.

Reset between the gain bench's conversions
   The gain bench reset the sequencer after each of its three conversions to skip their last cycles.
   After every reset the sequencer refreshes the CMFB every few cycles of the track phase, and those
   edges cost about 33 points a cycle, two thirds of the run's 7,744 points (slow corner, sample 1).
   The three conversions now run back to back after one reset, which cut a sample from 8.2 to 7.0 min
   of wall time with seven other simulations sharing the machine.

Two converter copies under one sequencer
   A deck with two instances of the sequencer under d_cosim stopped with "This VVP simulation has
   already run and can not be reused", because Icarus runs one simulation a process. The hold bench
   drives its held and stepped copies from one sequencer, decided by the held copy, so that both
   amplify with the same DAC level. The overrange bench needs each copy's own decisions, so it runs
   its two decks as separate simulations from a command bench, one thread each.

Two conversions in the gain bench
   Taking array A's slope from two conversions and array B's from the same two would save a third of
   the gain bench, but the second decisions must then differ (one and six comparators) to keep both
   outputs at ±0.8 V, and B's slope took in the difference of two DAC levels as well. At the slow
   corner B's gain came out as 1.035, the ratio of the outputs rather than of the inputs. A slope that
   subtracted the nominal DAC levels would take in their mismatch instead, and 1.5 mV of level error
   over B's input step of 0.28 V is 0.5 % of gain, so the bench keeps its three conversions.

Strobes in the gain bench
   A profile of one gain sample at the slow corner (6,573 accepted points, 687 s of analysis with
   other runs sharing the machine) put 1,763 points in the fast-refresh track of the first conversion
   and about 280 in each gap of four or five cycles, against about 15 a cycle while an array
   amplifies. The comparators' regeneration at each strobe was a fifth of every gap. The sub-ADC's
   latches are back in reset before each amplify window, so its load on the amplifier does not depend
   on the strobe, and the gain bench now holds the strobe low. The same sample then took 5,767 points
   and 601 s, with array A's outputs unchanged within 1 µV and array B's within 16 µV (gain 5.68788
   against 5.68795).

Simulator settings that do not shorten the runs
   On the first 82 cycles of the gain bench at the slow corner, a larger iteration limit and a larger
   truncation tolerance left the count of points and iterations exactly as before, Gear integration
   added 30 % more points, and a digital clock from d_osc in place of the sine clock saved nothing.
   Device bypass cut the model load time by a third but moved the residue by 0.25 to 0.39 mV against a
   run at reltol = 1e-4, and by 1.3 mV with reltol = 1e-4 as well, so it stays off. The default
   tolerances agree with reltol = 1e-4 within 30 µV at both sampling instants.

A settle figure with no step
   The settle bench took the last time the output stood more than 0.5 mV from its final value, and
   counted from the start of the amplification when there was none, so an output that never moved
   or that railed stood at its own final value throughout and gave 0 ns. The figure is now the whole
   1500 ns window unless the final step is within 2 % of 1 V, and an output that never leaves the
   band around its final value counts the whole window too.

A dead bias that met the start-up row
   The start-up bench took the last time the bias current stood more than 1 % from its settled value.
   A bias that never starts, with a leakage that follows the supply, settles within a microsecond of
   the ramp, so its known-answer deck gave 0.98 µs with 30 pA of current. A copy of the bias without
   its start-up device (xs3, typical corner, schematic) leaked a current that still crept at the end of
   the run, so the row failed there at 87 µs, but only by that chance. The bench now counts the whole run where the bias settles outside 2 to
   15 µA, which holds the 4.3 to 7.4 µA of the corners with margin.

Measurements that read on after a missing node
   The known-answer decks showed that two measurements print a figure that looks right when their
   output node is missing: the gain bench's result vectors keep their start values, and the
   thresholds bench's decision keeps its last value, which gave a 0.5 mV error. Both runs also report
   an ngspice error, which voids the run in signoff and in the convert bench, so the figure is never
   judged. The measurements are left as they are.

Corner crossings
----------------

Each block's short bench was run once outside CI, on the schematic at nominal mismatch, at the six
crossings that the specification's ranges allow, with ``make crossings`` (``records/crossings.toml``),
on the amplifier of the drawn revision (commit d2bb268). Every figure held its row, so no case was
added as a row.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 1.98 V, 0 °C, R and C high
     - ff, 1.62 V, 85 °C, R and C low
     - tt, 1.8 V, 27 °C, R and C high
     - tt, 1.8 V, 27 °C, R and C low
     - ss, 1.62 V, 0 °C, R and C low
     - ff, 1.98 V, 85 °C, R and C high
   * - settle (at most 400 ns)
     - 193.4 ns
     - 133.6 ns
     - 209.7 ns
     - 112.6 ns
     - 113.9 ns
     - 195.9 ns
   * - phase margin, differential and common mode (at least 60° and 45°)
     - 73.8°, 67.0°
     - 73.0°, 65.7°
     - 73.6°, 67.4°
     - 73.0°, 64.6°
     - 72.9°, 64.6°
     - 73.3°, 67.6°
   * - startup (at most 10 µs)
     - 1.23 µs
     - 1.33 µs
     - 1.29 µs
     - 1.27 µs
     - 1.37 µs
     - 1.21 µs
   * - residue gain, worse of arrays A and B (5.6715 to 5.7285)
     - 5.6970
     - 5.6930
     - 5.6959
     - 5.6953
     - 5.6943
     - 5.6957
   * - output offset (±30 mV)
     - 0.002 mV
     - −0.030 mV
     - −0.028 mV
     - −0.040 mV
     - −0.030 mV
     - −0.014 mV
   * - threshold error (at most 30 mV)
     - 3.5 mV
     - 2.5 mV
     - 3.5 mV
     - 3.5 mV
     - 3.5 mV
     - 3.5 mV

The settle bench's output common-mode error at the end of the amplification was −10.4 to +7.1 mV at
five crossings and −74.0 mV at the fast process with 1.98 V and high resistors and capacitors, as on
the earlier amplifier (−74.9 mV). That figure comes from the bench's warm-up (see Output common mode
74 mV low in the settle bench at ff, 1.98 V, R and C high). No row holds it in the settle bench. The
converter's own row (``output_common_mode``) is judged only at the three corners, and the thresholds
row at output common mode covers 0.70 and 0.85 V, which takes in all six crossings. The case is
listed here and in the datasheet.

Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by
reading and calculation. A second reading of the plan and the specification followed, with cases S1 to
S3. Every finding is listed below with the failing case, its severity, the fix and the test or run that
covers it. "Not yet covered" means the part that would carry the test does not exist yet; each such part
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The amplifier input reset opened on the edge on which the array joined the summing node. A few
       picoseconds of driver skew through the reset drain part of the residue charge, past the 0.5 %
       gain window, and the skew moves with the corner.
     - serious
     - The input reset opens at cycle 54, one cycle before the first join, and stays open until 97.
       Between amplifications only the differential output short acts.
     - ``tests/test_ctrl.py`` fails when a make and a break of one node share an edge, and checks every
       phase against the schedule. The gain bench drives the array through the real drivers from the
       RTL. A gain run at the typical corner, outside CI, with 40 fF more on the a_amp driver line
       (estimated at about 100 ps more delay from the cell's drive, not measured) gave 5.6995 and 5.6996
       for arrays A and B, the same as without it.
   * - R2
     - A comparator with a signal pair and a reference pair compares one gate with one tap at the outer
       thresholds, so its threshold follows the common mode (about 100 mV at 0.85 V).
     - serious
     - Switched-capacitor comparator input: the signal is sampled with the gate at vcm, then the
       capacitor moves to the ladder tap, and the latch sees the difference at a fixed common mode.
     - Thresholds bench at the slow corner, 30 samples, and the project rows at input common mode
       0.75 and 0.85 V and amplifier-output common mode 0.70 and 0.85 V, slow corner, nominal only (no
       mismatch draws, to keep CI short). ``make review`` converts at input common mode 0.75 and 0.85 V:
       0.87 LSB of DC error at both, offset 0, typical corner, schematic amplifier, drawn array (run
       again on commit d2bb268 with the same figures).
   * - R3
     - Ladder current through the shared 50 Ω reference pins shrank the DAC span by 0.31 %, and the DC
       budget counted one conversion where the row subtracts two.
     - serious
     - Separate pins: vrefp and vrefn carry only DAC charge, vladp and vladn feed the ladder. The DC
       budget counts two conversions, and the residue gain is designed to 0.25 %.
     - Convert bench at every corner with 50 Ω on every reference. At each corner the model takes the
       span that the DAC sees, vrefp − vrefn at the arrays' pins at the 51 sampling instants of the
       converter run, and agrees with the transistor codes (``agreement`` row).
   * - R4
     - The amplifier offset reaches the residue through the noise gain 1/β ≈ 8.1, not 5.70. A small lvt
       pair gives about 66 mV at the output in the worst of 30 samples.
     - serious
     - Input pair pfet_01v8 of W·L ≥ 40 µm² a device (or lvt of ≥ 100 µm²), and an output offset budget
       of 30 mV in the worst of 30 samples.
     - Gain bench output offset (out_offset_mv), slow corner, 30 samples.
   * - R5
     - At 60° phase margin the loop needs 9/ωc to reach 0.05 %, which misses 400 ns.
     - serious
     - Phase margin of at least 70°, crossover of at least 4.5 MHz with β ≈ 0.12, load recounted at
       2.0 pF a side.
     - Settle and stability benches at every corner, slow included, on the extracted core.
   * - R6
     - CI time was counted at 30 minutes, where six converter runs and the fault batch take 45 to 80
       minutes on 8 cores.
     - serious
     - Explicit maximum time step in the convert deck, minutes = 60 on long benches, faults aimed at
       short rows, and the CI wall time measured.
     - One whole timed CI run, recorded in the README: 2,773 s on 8 cores and 352 core-minutes for
       commit d2bb268, twice the 180 core-minutes that a 2-core machine allows. The item stands in
       ``signoff/pending`` as ``ci_time``.
   * - R7
     - With 5.3 mV of amplifier offset a ±1.0 V sine clips at codes 0 and 1023, and ENOB falls to 8.8 bits.
     - serious
     - Model ENOB on a 0.98 V peak coherent sine, offset budget as in R4.
     - ``tests/test_model.py`` (offset budget and full-scale clip): with 5.67 mV of input-referred
       amplifier offset at β = 0.12, which puts the converter offset at 10 mV, the 0.98 V sine stays
       inside codes 1 to 1022 while a 1.00 V sine reaches 1023. The model gives 9.70 and 8.24 bits for
       the two, seed 1.
   * - R8
     - The first decision read the input 50 ns after the sampling edge, so a multiplexed front end that
       changes channel on that edge gave the wrong channel's decision.
     - minor
     - The comparators sample on the arrays' edge (s1 = 50).
     - ``tests/test_ctrl.py`` schedule check. ``make review`` steps every input after the clock edge that
       samples it (typical corner, schematic amplifier, drawn array): 67.4 LSB of DC error with the step
       1 ns after the edge and 17.4 LSB with it 3 ns after, both failures, the same on commit d2bb268. A run of three conversions
       shows two causes. The sequencer's outputs start to move about 1.1 ns after the clock crosses its
       threshold and the top-plate and comparator-gate switches open about 0.7 ns later, so a step 1 ns
       after the edge is partly sampled. After the top plates open, the bottom plates follow the input
       until the next edge, so a full-scale step pushes the floating top plate of one side to about
       −0.3 V, where its switch junctions conduct and the held charge leaks. Arrays and comparators
       still open on the same edge, as the finding asked. The input must hold its value until the
       bottom plates leave it, one clock cycle after the sampling edge. B1 below shortens that to 5 ns.
   * - R9
     - The tracking array joined the output with its bottom plates at the last DAC levels, a kick of up
       to 0.63 V and 164 ns of slewing.
     - minor
     - Bottom plates parked at vcm in the cycle before tracking.
     - Settle bench with the tracking array preloaded to the opposite full DAC code.
   * - R10
     - A 3 × 3 µm cap_mim_m3_1 unit is 19.8 fF (23.5 fF at cap-high), so the load is about 2.0 pF a side.
     - minor
     - Load and second-stage transconductance recounted.
     - Stability bench at the slow corner.
   * - R11
     - The comparator offset row takes the worst of 7 × 30 draws (2.9σ), and the input capacitor divider
       scales the latch offset up.
     - minor
     - Offset budget stated at 2.9σ through the divider; input devices and capacitor sized together.
     - Thresholds bench, 30 samples.
   * - R12
     - The switched-capacitor CMFB had no phase, and an edge inside an amplification disturbs the output.
     - minor
     - CMFB refresh from the sequencer in the gap cycles only.
     - ``tests/test_ctrl.py`` schedule check; settle bench with the CMFB switching as in the converter.
   * - S1
     - The output short closed at cycles 66 and 81 on the edge on which the array left the amplifier.
       If the short acts first, the summing node moves by up to 0.12 V and keeps that charge, so the
       next amplification is wrong by up to 2.7 LSB. Under d_cosim every control moves together, so the
       convert run does not show it.
     - serious
     - The short closes one cycle after the array leaves, at 67, 82 and 97.
     - ``tests/test_ctrl.py`` schedule check. The gain bench at the typical corner, schematic, with the
       sequencer patched to close the short at 66 and 81 gave array B a gain of 5.7248, against 5.6996
       with the fix, so the case held for the plan.
   * - S2
     - No row checks the capacitor ratio of the drawn array. 4 fF of wiring on the summing node makes
       the ratio 5.59, 2 % low, while DRC, LVS and the extracted settle row pass.
     - serious
     - The drawn core's own rows hold the extracted Cs/Cf of all four half-arrays between 5.6886 and
       5.70 and the seven segment capacitances within 0.25 % of their mean.
     - ``signoff/biera_core.toml`` rows ``caparray_ratio_max``, ``caparray_ratio_min`` and
       ``caparray_segment_spread`` at every corner, and the layout fault ``caparray_trim_wide``.
   * - S3
     - The gain row can pass with array B outside 0.5 %, because one figure covered two arrays and only
       A samples the input.
     - serious
     - The gain bench measures A's slope (output at s2 against the input) and B's slope (output at s3
       against the output at s2) in each sample, and prints the one farther from 5.70.
     - Gain bench, slow corner, 30 samples.

Review of the first circuit
---------------------------

The first circuit was read block by block and its settle and stability networks were re-run at the
slow and fast corners. Every block did its job. These findings carried repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The convert bench took about 47 minutes of CPU a corner, and CI timed out on gain samples and
       converter runs.
     - serious
     - Every bench has a time-out of at least 2.5 times its idle run time. The convert bench clocks the
       sequencer from a sine with one breakpoint a cycle and takes steps of up to 20 ns. Device bypass
       was tried and dropped, because it moves the residue (see the README for the run times and the
       attempts). The gain bench runs its three conversions back to back after one reset.
     - The timed runs in the README. At the typical corner, outside CI, on the schematic, the 5 ns step
       with the trapezoidal clock and the 20 ns step with the sine clock gave the same 17 codes and
       estimates. The 1 ns step with the trapezoidal clock, stopped after 13 conversions, gave the same
       codes there and the same estimates but for the zero input (−7 against +7, code 512 in both). The
       target of 20 minutes on one thread was missed (see the README). In the CI run of commit d2bb268
       a converter run took 29.5 to 29.7 minutes with all eight cores busy, and CI as a whole 352
       core-minutes, of which the gain bench's 30 samples took 168.
   * - A2
     - The gain bench loaded the amplifier with 0.3 pF ideal capacitors where the sub-ADC presents
       about 0.66 pF a side and injects charge at the sampling edges.
     - minor
     - The gain bench instantiates the analog top, so the outputs see the multiplexer, the bus and the
       seven comparators with their switches, driven by the sequencer, and the ladder is fed from its
       own references through 50 Ω.
     - Gain bench, slow corner, 30 samples. At nominal mismatch on the schematic, outside CI, array B's
       gain moved from 5.6998 to 5.6970 at the slow corner and from 5.6995 to 5.6969 at typical, and the
       output offset at the slow corner from −0.025 to −0.055 mV.
   * - A3
     - The input pair kept only 10 mV of Vsd above Vdsat at the fast corner.
     - minor
     - Plain long NMOS mirrors replace the self-cascoded legs, every PMOS mirror is lvt, and the cascode
       gate comes from a half unit into res_high_po at 0.11 to 0.16 V. In operating-point runs on the
       schematic, every amplifier device keeps at least 116 mV of Vsd above Vdsat at the three corners
       and six crossings with ±0.4 V of differential output, the input pair at least 117 mV.
     - The core row ``ota_gain``: open-loop DC gain of the drawn amplifier at 0.4 V of differential
       output, lower polarity, at least 80 dB at every corner, extracted.
   * - A4
     - The output common mode sat 29 mV above vcm at the end of the amplify phase in the settle bench at
       the slow corner, and about 50 to 100 mV above it in the converter at the typical corner.
     - minor
     - A common-mode amplifier of its own compares the CMFB gate with vref and trims the first-stage
       load, so the input common mode no longer reaches the output through the tail. Sense and refresh
       capacitors are 0.2 pF, and dummy switches cancel the channel charge on the held plates. The
       settle bench on the extracted core prints −9.1, −5.6 and −3.1 mV at the typical, slow and fast
       corners.
     - The convert bench prints ``out_cm_error_mv``, the worst output common mode less vcm where the
       sub-ADC samples the residues, and the project row ``output_common_mode`` holds it within
       ±10 mV at every corner. The thresholds row at output common mode covers 0.70 to 0.85 V (B8).
   * - A5
     - The first conversion after reset gave codes 452 and 571 at zero input, with the cause recorded
       only as likely.
     - minor
     - The run in ``doc/design_notes.rst`` (First conversion after reset is wrong) shows the cause: reset
       leaves the CMFB gate 240 mV high, and without the fast refresh of the first track the first code
       is 570. With it the first code is 512. The first code is still flagged invalid.
     - ``tests/test_ctrl.py`` checks the fast refresh and the invalid first code.
   * - A6
     - 1 fF of coupling onto a cf net lowers the gain 0.5 %, and the drawn ratio had no margin under
       5.70.
     - serious
     - The drawn array keeps each summing node over its own half-array, shields the cf leads, and adds
       a drawn coupling of about 0.16 fF to every Cf, which puts the extracted ratios at 5.691 to 5.696.
     - The core rows ``caparray_ratio_max``, ``caparray_ratio_min`` and ``caparray_segment_spread`` on
       the extracted array at every corner, and the layout fault ``caparray_trim_wide``.
   * - A7
     - At the fast corner the ±0.95 V inputs landed one code inside their typical codes, 1.40 LSB of DC
       error with no mismatch.
     - minor
     - The cause was charge from the DAC switches of the array leaving the amplifier, trapped on the
       floating amplifier inputs (``doc/design_notes.rst``, DAC switches released with the summing
       node). Each DAC bit now stays on until the delayed amplify control falls. A shortened convert run
       at the fast corner, schematic, gave codes 25 and 999 for ±0.95 V and residue errors below 1 mV.
     - Convert bench at every corner in CI: 0.60 LSB at the fast corner, as at typical and slow. The
       fast-corner mismatch run of ``make review`` on commit d2bb268 (schematic amplifier, drawn array,
       no device bypass) gave 0.60 to 1.16 LSB of DC error over its 10 samples and offsets of −2 to
       3 LSB, all within the 2 LSB row. The worst output common mode at the sub-ADC's sampling instants
       was −5.7 to 27.5 mV, and six of the ten samples put it outside the ±10 mV that the nominal row
       holds, inside the 0.70 to 0.85 V that the thresholds row at output common mode now covers (B8).

Review of the drawn core, the model and the logic
-------------------------------------------------

The design that first met every row of the specification was read block by block, CI was run again on
a clean clone, and three readers worked concrete cases: one on the circuits, one on the figures, one as
an integrator. The findings below concern the converter's interface, the benches' measurements and
the model. Each figure names its run and netlist. The hold, overrange and output-common-mode runs are schematic except for the drawn amplifier
and array, which are extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The bottom plates of A, the multiplexer's input switches and the comparators' signal switches
       stayed on the input through cycle 50, one cycle after the top plates and comparator gates
       opened. A front end that changes channel just after the sampling edge pushed a floating top
       plate to about −0.3 V, where its switch conducts: 67.4 and 17.4 LSB of DC error with steps 1 ns
       and 3 ns after the edge. The hold bench on that circuit (typical) gave −18.5 LSB with the step
       5 ns after the edge.
     - serious
     - The three controls open on the sampling edge, and their drivers release them through two delay
       cells and a NOR gate, 0.9 to 1.9 ns after the top plates (design notes, Input held for a whole
       cycle after the sampling edge).
     - The hold bench, with the input stepped from +0.95 V to −0.95 V 5 ns after the sampling edge,
       and the project row ``hold_time`` (±0.5 LSB) at every corner: 0.00 LSB at typical, slow and fast
       in the CI run of commit 34d0b19. Aperture delay 2.30, 2.62 and 2.14 ns and input release 3.68,
       4.53 and 3.08 ns after the edge at typical, slow and fast. Its measurement has a known-answer deck,
       ``tests/test_hold_bench.py``. ``make review`` with every input of the convert bench stepped
       after the edge that samples it (commit fcad448, typical, schematic amplifier, drawn array) gave
       0.60 LSB of DC error at 3, 5 and 10 ns, as with the input held, and 56.4 LSB at 1 ns, a step
       that comes before the top plates open.
   * - B2
     - An input of +1.5 V rails the first residue. When the output short and the gap share close at
       cycle 67, the first stage still holds its railed differential, the second stage pulls both
       shorted outputs to 30 mV, and the CMFB gate follows them to −0.49 V, where the junctions of its
       switches take charge off the held plates. The overrange bench on that circuit (typical) gave the
       next conversion's output common mode 200 mV low, and its first residue −0.003 LSB off.
     - serious
     - Resetting the amplifier inputs in the gap shares, as proposed, made the input differential zero
       but left the next conversion's output common mode 199.8 mV low, because the first stage's
       outputs keep their differential. The sequencer now flags a clamped code on the new output
       overrange, and the track after it refreshes the CMFB every four cycles, as after reset. The
       CMFB gate still goes below ground inside the clamped conversion. Equalising the first-stage
       outputs needs a switch in the drawn amplifier and is not done.
     - The overrange bench (+1.5 V, then 0.2 V, against 0.2 V twice) and the project rows
       ``overrange_recovery`` (±0.5 LSB) and ``overrange_common_mode`` (±5 mV) at every corner:
       −0.055, −0.074 and −0.024 LSB and −1.9, −1.9 and −2.6 mV at typical, slow and fast in the CI
       run of commit 34d0b19. Known-answer deck ``tests/test_overrange_bench.py``; the logic bench checks
       the flag on every case and the fast refresh after the clamped one. ``make review`` converts
       +1.5, −1.5, +1.2 and −1.2 V, twice each, every one followed by a small input (±0.05 to ±0.3 V),
       at typical and fast (commit fcad448, schematic amplifier, drawn array): every overrange input gave 1023 or 0
       with overrange set, and each of the eight small inputs gave the same code as in the run with
       zero in place of the overrange inputs (563, 461, 665, 359, 409, 615, 537 and 487 at both
       corners).
   * - B3
     - The settle bench started its search at the start of the amplification and never judged the
       final step, so an amplifier that never moved, or that railed, gave settle_ns = 0 and met the
       400 ns row.
     - serious
     - settle_ns is the whole 1500 ns window unless the final step is 1 V within 2 % (0.98 to
       1.02 V), and the search starts from the end of the run, so an output that never settles also
       gives the whole window. settle_error_ppm is not printed for an output that did not move.
     - ``tests/test_settle_bench.py`` on ideal outputs: known exponential settling within 2 ns, and
       1500 ns for a dead, railed, reversed and unfinished output and for steps of 0.975 and 1.025 V.
       Five of its 15 cases fail on the old measurement. On the circuit the figure is unchanged:
       237.59 ns at typical (``signoff sim``, extracted core), as in the CI run of commit 34d0b19.
   * - B4
     - No measurement that a deck makes had a test with a known answer, so a factor of 2, a swapped
       sign or a reading at the wrong edge would have passed.
     - serious
     - A known-answer deck for each: the bench's own control section around ideal elements (a stage
       of known gain and offset, a loop of known crossover and phase margin, a known RC, ideal
       comparators with known errors, currents of known settling). The capacitor-array deck now stops
       with an error where a half-array reads below 1 fF (open, or its current reversed), and the
       start-up bench counts the whole run where the bias settles outside 2 to 15 µA, because a dead
       bias whose leakage settles at once (30 pA in its known-answer deck) met the 10 µs row.
     - pytest, in seconds: ``test_gain_bench.py`` (slopes of A and B, the worse array in both
       orders, offset sign, each edge), ``test_thresholds_bench.py`` (errors of both signs on both
       paths, the wider search, the worst pick in both orders, dead and mistimed comparators),
       ``test_stability_bench.py`` (offset, open-loop gain at 10 Hz and at the swing, margins of
       60° and 45° in both orders, the fold with ±1 and ±2 turns of phase, a loop that never
       crosses 0 dB), ``test_caparray_bench.py`` (Cs/Cf of each half, the extremes in both orders,
       spread above and below the mean, open and reversed arrays), ``test_settle_bench.py`` (B3),
       ``test_noise_bench.py`` (the input referral against kT/C of a known RC behind gains of 3, 7.5
       and 12, dead and missing outputs), ``test_startup_bench.py`` (both ramps in both orders, an
       overshoot, a dead bias, leakage that creeps or settles), ``test_ota_gain_bench.py`` (gains of
       both polarities in both orders, read only between 0.3 and 0.5 V, a dead amplifier),
       ``test_offset_bench.py``, ``test_convert_deck.py`` (inputs, output common modes and each
       source's power with its sign), ``test_powerup_deck.py`` (the bias current's rise and the output
       common modes) and ``test_flow_figures.py`` (the flow script's reading of its reports). Each test
       file was seen to fail on slips planted one at a time in its bench or a copy of it (98 of 99:
       a factor of 2, a sign, a wrong edge or cycle, a worst picked without its sign, and the like;
       the start-up bench's 13 before its live-bias window was added), and none is left in a bench.
       The slip not caught, half the DC loop factor of the drawn amplifier's gain deck, does not
       change the incremental gain of an ideal amplifier.
       Two measurements print a figure that looks fine when an output node is missing (the gain
       bench's vectors keep their start values, the thresholds bench's decision keeps the last one);
       only ngspice's error stops them, and any run with an ngspice error is void in signoff and in
       the convert bench.
   * - B5
     - The 16 DC inputs of the agreement row sit 0.12 to 2.6 mV from code edges, so an ideal model
       gave the transistor codes at every corner and the row could not fail. The model also took the
       DAC span from the converter run that it was compared with.
     - serious
     - The sequencer prints its four decisions with each code, and the convert bench compares
       them and the 16-bit estimate with the model's. The largest estimate difference is held to 28
       steps of 2^−14 V by the project row ``estimate_agreement``, a limit derived from the model's
       error terms (datasheet, Model). The span comes from the offset block run.
     - ``estimate_agreement`` at every corner: 22, 0 and 22 at typical, slow and fast in the CI run
       of commit 80754f2 (extracted core), with 1, 0 and 2 of the 17 conversions taking other
       decisions. The code row gave 0, 0 and 1 LSB in the same run: at fast the input of −0.823 V
       takes the other fourth decision and lands one code apart. ``tests/test_model.py`` derives the limit from
       the staircase of the estimate and shows that a model 1 mV off at the input exceeds it;
       ``tests/test_convert_bench.py`` runs the bench on known logs, with estimates 22 and 44 apart
       in both directions. At the nominal corners the row cannot tell the model from an ideal one,
       because the converter itself is within about half a millivolt of ideal there: an ideal model
       on the same CI run's inputs and decisions gives 22 at every corner as well (datasheet, Model).
       The mismatch samples of B11 tell them apart.
   * - B6
     - The model used a fixed segment share of 8/57 although the array run measures every segment,
       took A0 at 0 V of output rather than at the swing, left comparator, ladder and reference noise
       and clock jitter out without saying so, and the datasheet called the stability run's amplifier
       extracted.
     - minor
     - Each DAC level is the span times the measured shares of the switched segments, A0 is the
       stability run's at 0.4 V a side, the datasheet states the noise left out with a bound for
       each, and labels the stability and noise runs as amplifier schematic core with the extracted
       array.
     - ``tests/test_model.py``: DAC levels of unequal segments, a bubble, and a segment 0.5 % large
       that moves only its own array's residues where it switches.
   * - B8
     - The settle bench ended 74 mV below vcm at ff, 1.98 V, R and C high, and with mismatch the
       output common mode at the sub-ADC's sampling instants reached 27.5 mV at the fast corner,
       outside the ±10 mV over which the thresholds through the amplifier path were judged.
     - minor
     - The first comes from the settle bench's own warm-up at the crossing with the lowest bias, not
       from the amplifier. The second is the common-mode amplifier's mirror mismatch divided by its
       45 µS, 6.7 mV of standard deviation at fast (design notes, Output common mode 74 mV low in the
       settle bench, and Output common mode spread by mismatch). The amplifier is kept, and the
       thresholds row through the amplifier path is judged at 0.70 and 0.85 V.
     - ``thresholds_output_cm`` at the slow corner, schematic: 4.5 mV at 0.70 V and 3.5 mV at 0.85 V
       in the CI run of commit 34d0b19 (30 mV limit). Settle bench at fast with mismatch seeds 1 to 10, schematic:
       −9.3 to +24.2 mV, each sample within 0.4 mV of the sum of its device sensitivities.
   * - B9
     - No run ramped the supply and then released reset, so the first valid code after power-up was
       not shown.
     - minor
     - None needed: the first valid code is right.
     - ``make powerup`` (commit fcad448, slow corner, 1.62 V, 0 °C): supply, references and input ramped from 0 over
       10 µs, reset released at the end of the ramp, drawn amplifier and array extracted. At inputs 0,
       +0.95 and −0.95 V the codes of conversions 1 and 2 were 512 and 512, 999 and 999, 25 and 25,
       the same as the same deck on a steady supply, and the output common mode at the sub-ADC's
       sampling instants of conversion 1 was 2.4 to 5.1 mV from vcm (2.3 to 5.0 mV on the steady
       supply). The bias current reached 90 % of its 4.29 µA at 8.06 µs, before the release. After a
       1 µs ramp, reset is released with the bias at 8 % of its current, and conversions 1 and 2 still
       gave the same codes.
   * - B11
     - In seven fixed-seed mismatch samples at the slow corner the transistors put zero at codes 511
       to 515 while the model's offset held only the amplifier's input offset from the stability
       run, so model and transistors parted by 1 to 4 LSB, by 3 to 4 on every code in one sample.
     - serious
     - The offset block run (``benches/offset.sp``) amplifies a known input on A and its residue on
       B through the real sequence, with biera_analog placed exactly as in the converter deck, so
       it sees the converter's own mismatch draw. Each array's whole output offset, amplifier and
       switches together, is added to every residue that the array amplifies (datasheet, Model).
     - ``make review`` (records/agreement.toml: convert bench at the slow corner, seeds 1 to 7,
       extracted core, SIGNOFF PASS), on the circuit of this change: zero at codes 512, 514, 510,
       512, 514, 510 and 511 on transistors, and the model within 1 LSB on every code of every sample
       (0 in samples 4, 5 and 7, 1 in the others). The estimates parted by 24, 22, 22, 22, 6, 22 and 2
       steps, with 1 to 3 of the 17 conversions taking other decisions. Beyond the stability run's amplifier
       offset, the arrays' own output offsets came out between −22.1 and +20.8 mV on A and −17.6 and
       +20.1 mV on B. The same block runs without them (the model as it was, computed from each
       sample's model_parameters.json) part from the transistors by 1, 3, 3, 1, 3, 3 and 2 LSB.

Review of the 20 kS/s mode and the power-down
---------------------------------------------

The mode was read by one reviewer who had no part in it, from the datasheet's pins and timing, the
design notes, the sequencer, the bias cell, the sub-ADC and the new benches, with the partial
converter run at 20 kS/s that existed then. The reviewer worked cases at a wake, at a mode change and
at the slow and fast corners, and ran small decks of the bias cell, the amplifier with its CMFB, the
ladder and the sleeping residue stage (schematic, with the drawn amplifier extracted where named),
and a testbench of the sequencer in Icarus. The converter runs, the logic bench and CI were not run
by the reviewer. Each finding below is followed by its repair and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - While en is low, nothing drives the amplifier's first-stage outputs but leakage. They rose to
       0.56 V in 20 ms at typical, the second stage conducted against the switches of array B that
       held the outputs at vcm, and vcm supplied 0.34 mA (2.8 mA in the operating point of the
       sleeping stage, 2.3 mA at slow). The 45 µs gap at 20 kS/s was not affected (0.15 V, 55 nA).
     - serious
     - The outputs are held only in a 20 kS/s gap and float while en is low, so the second stage
       pulls them towards ground with no path for current. The bias cell grounds the amplifier's bias
       input while off. A switch on the first-stage outputs, which the reviewer proposed, would
       sit inside the drawn amplifier and was not added.
     - The standby bench (``benches/standby.sp``): the converter 100 ms into a power-down with every
       control at the sequencer's off level, judged 90 to 100 ms in (row ``standby_power``). The logic
       bench checks that b_out stays low while en holds the converter off and high in a gap.
   * - M2
     - The wake start-up row could not fail: a bias that never started printed 4.25 µs against a limit
       of 10 µs.
     - serious
     - A bias whose final current lies outside 2 to 15 µA, or that runs before the wake, prints
       99 µs. The limit stays the specification's start-up limit; the 2.75 µs between a wake and the
       first amplification is judged by the settling row after a wake.
     - Known-answer tests of the settle-after-wake deck (``tests/test_settle_wake_bench.py``):
       dead, reversed and never-sleeping bias currents.
   * - M3
     - The settle-after-wake deck started from the operating point of the sleeping stage with its
       outputs free, not from the state that the converter leaves. At slow the deck settled in 306.6 ns
       with the output common mode 36 mV off, where a run with a converter-like history (running,
       asleep 10 µs with the outputs held, woken) gave 314.0 ns and +2.4 mV.
     - minor
     - The deck now has that history: the converter runs with the fast refresh for 1.5 µs, sleeps
       10 µs with its outputs held and wakes, and the settling after the wake is judged as before.
     - Rows ``wake_settle`` and ``wake_startup`` in CI at every corner; the design notes keep the
       figures of the deck without the history.
   * - M4
     - The CMFB gate goes to −0.33 to −0.50 V at every wake, so the junctions of its switches
       conduct every 50 µs.
     - minor
     - None in the circuit: the fast refresh of a woken track restores the charge, as after an
       overrange. Closing both CMFB phases at once while the bias returns, which the reviewer
       proposed, forces the outputs against an open common-mode loop and was not tried.
     - Row ``mode_output_common_mode``: the output common mode where the sub-ADC samples the residues
       of every woken conversion, within ±10 mV, at every corner.
   * - M5
     - An offset that only a woken conversion has would fail no row at slow or fast: the mode-change
       row was judged at typical alone, and the mode's DC error subtracts the woken zero code.
     - minor
     - The mode-change row is judged at every corner. It compares every valid code, both at 200 kS/s
       and at 20 kS/s, with the 20 kS/s zero code.
     - Row ``mode_change``.
   * - M6
     - A clamped code followed by a gap, and lp falling while idle, were not run on transistors; the
       ladder taps after a wake were printed but judged by no row.
     - minor
     - A row on the taps (±1 mV). After a clamped code a gap changes nothing in the sequence: the
       woken track refreshes the CMFB every four cycles as after any wake, which the converter run
       shows for every woken conversion. lp falling in a gap ends it at once.
     - Row ``mode_taps``. The logic bench checks the fast refresh of every woken conversion and lp
       falling in a gap. No converter run with an overrange before a gap was made.
   * - M7
     - An en pulse shorter than the rest of a conversion is ignored: en low from edge 140 to 143 gave
       no power-down.
     - minor
     - Stated in the datasheet: en is read at the end of a conversion and on idle cycles.
     - The logic bench's en pulse inside one conversion.
   * - M8
     - Standby power at the fast corner is several microwatts (1.47 µA from vdd in the sleeping
       sub-ADC alone), and the sequencer, whose clock must keep running for en to be read, is not
       counted.
     - minor
     - Stated in the datasheet with the standby bench's slow and fast figures.
     - The standby bench at slow and fast, printed.

Cases that found nothing wrong: the bias cell starts within 1 % in 0.53 µs at slow and 0.36 µs at fast
after pd falls, also after 5, 50 and 100 ns pulses of pd; during a 45 µs open stretch the ladder taps
and the comparators' reference filters float to 0.80 V and are back within 16 µV at the first strobe
after the ladder joins (fast); the ladder switches move the outer taps in by 2.3 and 3.1 mV at fast;
a 20 kS/s frame is 1000 cycles, the warm-up after en rises is not flagged valid, and lp falling while
idle starts a conversion three edges later whose code is valid (sequencer testbench).

Review of the power count
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The routed sequencer, never counted, drew 248 µW at typical: 516 µW in all.
     - minor
     - Clock gates on every register group, a clkbuf_2 clock tree.
     - Power row, with the sequencer's replayed power.
   * - P2
     - With lp high or en low the sequencer's clock runs; its clock tree, clock gates and every-edge
       registers put the converter above both power rows.
     - serious
     - Both rows stated as failed with it counted; open in ``signoff/pending``.
     - Not yet covered.

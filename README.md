# BIERA

BIERA is a fully differential cyclic ADC IP on SKY130. It converts a ±1 V differential input into a
10-bit code at 200 kS/s from a 1.62 to 1.98 V supply over 0 to 85 °C, with the clock and references
supplied by the host. The converter uses adaptive sub-ranging: in each of four cycles a 3-bit flash
sub-ADC decides, a capacitor sub-DAC subtracts the decision, and a switched-capacitor stage amplifies
the residue by a gain of 5.70, which is not a power of two. The sequencer rebuilds the code as
V̂k = V̂k−1 + Lk·yk with Lk = Lk−1/5.70 in 16-bit fixed point and rounds it to 10 bits. The technique and
its saturation bound on the gain follow K. Jędrzejewski, "The Matlab Toolbox for Simulation Analysis and
Design Support of New Adaptive Sub-ranging A/D Converters", sections II and III.

```
            vinp/vinn ──┬──────────────────────────────┐
                        │                              │
                ┌───────▼────────┐  outp/outn  ┌───────▼────────┐
  vrefp/vrefn ─►│   biera_mdac   ├────────────►│  biera_subadc  │◄─ vladp/vladn
  vcm, vcmi  ─► │ arrays A and B │             │ mux, ladder,   │
                │ switches, OTA  │             │ 7 comparators  │
                └───────▲────────┘             └───────┬────────┘
          ibias ┌───────┴────────┐                     │ cmp[6:0]
                │   biera_bias   │             ┌───────▼────────┐
                └────────────────┘   phases    │   biera_ctrl   │──► code[9:0], code_valid
                         ◄─────────────────────┤  (RTL, d_cosim)│
                                               └────────────────┘
```

One residue amplifier serves two capacitor arrays. The input is sampled on array A; the three residue
amplifications alternate A, B, A, so that one array amplifies while the other samples the amplifier's
output. The sub-ADC samples on the same edges as the arrays and decides before each amplification and
once after the last. A conversion takes 100 cycles of the 20 MHz clock. With lp high the converter
runs at 20 kS/s from the same clock: it idles for 900 cycles after each conversion with the bias,
amplifier and ladder powered down, and wakes them in the next conversion's track. With en low it
idles with them powered down until en rises. The sequencer keeps its clock in both.

## Blocks

| Cell | File | Contents |
|---|---|---|
| biera_ota | spice/biera_ota.spice, layout/biera_ota.tcl | two-stage fully differential Miller amplifier, cascoded PMOS input pair, switched-capacitor CMFB with its own common-mode amplifier; drawn |
| biera_bias | spice/biera_bias.spice | constant-gm bias on res_high_po with start-up |
| biera_caparray | spice/biera_caparray.spice, layout/biera_caparray.tcl | 4 × 67 cap_mim_m3_1 units of 3 × 3 µm, each its own instance, common centroid with a ring of dummies; drawn |
| biera_tgate | spice/biera_tgate.spice | lvt transmission gate |
| biera_comparator | spice/biera_comparator.spice | StrongARM latch with NAND SR latch and switched-capacitor input |
| biera_ladder | spice/biera_ladder.spice | res_high_po threshold ladder with decoupled taps |
| biera_mdac | spice/biera_mdac.spice | arrays, switches, standard-cell drivers, amplifier |
| biera_subadc | spice/biera_subadc.spice | input multiplexer, ladder, seven comparators, drivers |
| biera_analog | spice/biera_analog.spice | analog top |
| biera_ctrl | rtl/biera_ctrl.sv, rtl/biera_clock_gate.sv, flow/ | sequencer and code rebuild, each register group behind a clock gate that passes only the edges on which it may change; placed and routed by the PDK's stock OpenROAD flow on sky130hd |
| model | model/biera_model.py | behavioural model of the conversion with every error term, fed by block runs at each corner |

The drawn core is biera_ota and biera_caparray. Each is a Magic Tcl script that places the PDK's device
generators and draws their wiring; `make layout` writes build/gds/. Every bench that uses a drawn cell
simulates its extraction.

| Drawn cell | Size | Area |
|---|---|---|
| biera_caparray | 169.9 × 93.0 µm | 15,804 µm² |
| biera_ota | 220.9 × 171.7 µm | 37,919 µm² |

![biera_caparray](doc/img/biera_caparray.png)
![biera_ota](doc/img/biera_ota.png)

The pictures are made from the built GDS by `scripts/layout_png.py`.

## Ports and timing

| biera_analog port | Direction | Value |
|---|---|---|
| vinp, vinn | in | input, 0.80 V ± 50 mV common mode, ±1 V differential |
| vrefp, vrefn | in | DAC references, 1.2453125 V and 0.3546875 V |
| vladp, vladn | in | ladder references at the same voltages |
| vcm | in | 0.80 V |
| vcmi | in | 0.40 V, amplifier input common mode |
| vdd, vss | supply | 1.62 to 1.98 V |
| phase controls | in | from biera_ctrl |
| cmp[6:0] | out | comparator decisions |
| amp_pd, lad_pd | in | power-down of the bias and amplifier, and of the ladder, from biera_ctrl |

| biera_ctrl port | Direction | Meaning |
|---|---|---|
| clk | in | 20 MHz clock, rising edge active |
| rst_n | in | asynchronous reset, active low |
| cmp[6:0] | in | comparator decisions |
| lp | in | high selects 20 kS/s; two-flop synchroniser, read between conversions |
| en | in | low powers the bias, amplifier and ladder down after the conversion in progress, while the sequencer keeps its clock; two-flop synchroniser |
| phase controls | out | switch groups of the arrays, the amplifier, the multiplexer and the comparators |
| amp_pd, lad_pd | out | power-down of the bias and amplifier, and of the ladder |
| code[9:0] | out | output code, 512 at zero input |
| code_valid | out | high for one cycle when code holds a new conversion |
| overrange | out | high with code_valid when that conversion's code was clamped at 0 or 1023 |
| estimate[15:0] | out | V̂ before rounding, 2^−14 V a step |

| Event | Clock edge |
|---|---|
| conversion n starts tracking | 100·n after the first rising edge that follows the release of rst_n |
| sampling instant | 100·n + 50 |
| code and code_valid of conversion n | 100·(n + 1), latency 50 cycles |
| first code_valid after reset | edge 200, for conversion 1; conversion 0 is a warm-up for the CMFB and is never flagged valid |

The input must hold its value for 5 ns after the sampling edge. The top plates and comparator gates
open on that edge, and the input switches are released a few ns later by their drivers. An input of up
to ±1.5 V differential, each side inside the rails, gives code 1023 or 0 with overrange set, and the
track after a clamped code refreshes the CMFB every four cycles, as after reset, so the next code is
valid.

A change of lp takes effect at the end of the conversion in progress, or at once while the converter
idles, and the first code after it is correct and flagged valid. en low takes effect at the end of the
conversion in progress, whose code is valid. The conversion after en rises is a warm-up and is not
flagged valid. The datasheet's timing section has the details.

## Results

Every figure below comes from one whole run of `.ci/run` in a clean clone of commit 19b98d3, with an
empty HOME and a read-only copy of the shared documents beside it. It ran `signoff run` on
signoff/biera_core.toml and on signoff/biera.toml, and both ended SIGNOFF PASS. Benches that use
biera_ota or biera_caparray simulate their extraction (C only), except the stability bench and the
model's noise run, which break the common-mode loop inside the amplifier and so use its schematic core
with the extracted array. Every other block is simulated from its schematic with estimated wire loads.
Corners: typical tt 1.8 V 27 °C; slow ss 1.62 V 0 °C with high resistors and capacitors; fast ff
1.98 V 85 °C with low resistors and capacitors. Rows with samples take the worst of 30 fixed-seed
mismatch draws.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Settling to 0.05 % of a 1 V step | ≤ 400 ns | 237.6 ns | 312.7 ns | 180.3 ns | extracted core | met |
| Differential phase margin | ≥ 60° | 70.9° | 71.3° | 70.4° | amplifier schematic, extracted array | met |
| Common-mode phase margin | ≥ 45° | 63.7° | 65.5° | 62.4° | amplifier schematic, extracted array | met |
| Bias start-up | ≤ 10 µs | 1.29 µs | 1.41 µs | 1.19 µs | bias schematic, extracted amplifier | met |
| Residue gain, worse of arrays A and B, 30 samples | 5.70 ± 0.5 % | | 5.6878 (−0.21 %) | | extracted core, real sub-ADC load | met, and the 0.25 % stretch row too |
| Residue amplifier output offset, 30 samples (project row) | ±30 mV | | −21.3 mV worst | | extracted core | met |
| Sub-ADC threshold error, 30 samples | ≤ 30 mV | | 14.5 mV | | schematic | met |
| Threshold error at input common mode 0.75 and 0.85 V (project row) | ≤ 30 mV | | 6.5 mV, nominal | | schematic | met |
| Threshold error at output common mode 0.70 and 0.85 V (project row) | ≤ 30 mV | | 6.5 mV, nominal | | schematic | met |
| DC error of 16 inputs over ±0.95 V after the zero code | ≤ 2 LSB | 0.60 LSB | 0.60 LSB | 0.60 LSB | extracted core | met |
| Offset, code at zero input less 512 | reported | 0 LSB | 0 LSB | 0 LSB | extracted core | reported |
| Output common mode less vcm at the sub-ADC's sampling instants (project row) | ±10 mV | 1.7 mV | 4.8 mV | −0.6 mV | extracted core | met |
| Hold: first residue with the input stepped full scale 5 ns after the sampling edge, less held (project row) | ±0.5 LSB | 0.00 LSB | 0.00 LSB | 0.00 LSB | extracted core | met |
| Overrange: first residue of a 0.2 V conversion after a +1.5 V one, less without it (project row) | ±0.5 LSB | −0.055 LSB | −0.074 LSB | −0.024 LSB | extracted core | met |
| Overrange: output common mode at that residue, less without it (project row) | ±5 mV | −1.9 mV | −1.7 mV | −2.6 mV | extracted core | met |
| Power, supply and references, with the routed sequencer | ≤ 500 µW at typical | 332.9 µW | (analog part 198.7 µW) | (analog part 399.4 µW) | extracted core and routed sequencer | met |
| Routed sequencer's share of that power, at 200 kS/s (project row) | reported | 65.4 µW | | | routed, OpenSTA | reported |
| Model ENOB, 0.98 V sine, parameters from the block runs of the corner | ≥ 9.0 bits | 9.644 | 9.645 | 9.623 | model | met |
| Model against transistors, largest code difference over the 16 inputs and zero | ≤ 1 LSB | 1 | 0 | 1 | model and extracted core | met |
| Model against transistors, largest difference of the 16-bit estimate, in steps of 2^−14 V (project row) | ≤ 28 | 22 | 2 | 22 | model and extracted core | met |
| 20 kS/s: DC error of 8 inputs over ±0.95 V after the mode's zero code (project row) | ≤ 2 LSB | 0.60 LSB | 0.60 LSB | 0.60 LSB | extracted core | met |
| 20 kS/s: power of the analog part, supply and references, eight whole frames; the converter fails the row with the sequencer counted (project row) | ≤ 40 µW at typical | 24.6 µW | (19.2 µW) | (40.1 µW) | extracted core | met by the analog part, failed with the sequencer counted |
| Power of the analog part with en low, 90 to 100 ms into the power-down; the converter fails the row with the sequencer counted (project row) | ≤ 1 µW at typical | 0.0191 µW | (1.6 µW) | (3.04 µW) | extracted core | met by the analog part, failed with the sequencer counted |
| Settling after a wake, 0.05 % of a 1 V step (project row) | ≤ 400 ns | 238.6 ns | 314.7 ns | 180.0 ns | extracted core | met |
| Bias within 1 % after a wake (project row) | ≤ 10 µs | 0.46 µs | 0.54 µs | 0.44 µs | extracted core | met |
| 20 kS/s: output common mode less vcm at the sub-ADC's sampling instants of woken conversions (project row) | ±10 mV | −1.4 mV | 5.1 mV | −3.7 mV | extracted core | met |
| 20 kS/s: model ENOB with the settling error after a wake (project row) | ≥ 9.0 bits | 9.644 | 9.645 | 9.623 | model | met |
| 200, 20, 200 kS/s: largest error of any valid code after the 20 kS/s zero code (project row) | ≤ 2 LSB | 0.60 LSB | 0.60 LSB | 0.60 LSB | extracted core | met |
| 20 kS/s: ladder taps before the first strobe of woken conversions, less at 200 kS/s (project row) | ±1 mV | 0.40 mV | 0.38 mV | 0.32 mV | extracted core | met |
| Logic bench, failed checks | 0 | 0 | | | RTL | met |
| Reset test, outputs unknown after reset | 0 | 0 | | | RTL | met |
| Routed sequencer, worst setup and hold slack over slow and fast Liberty with a 5 % derate | ≥ 0 ns | 0.679 ns, 0.108 ns | | | routed | met |
| Routed sequencer, detailed-route violations | 0 | 0 | | | routed | met |

The drawn core's own rows, from the same run, on the extracted cells:

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Cs/Cf of the four half-arrays, largest | ≤ 5.70 | 5.6953 | 5.6960 | 5.6945 |
| Cs/Cf of the four half-arrays, smallest | ≥ 5.6886 | 5.6926 | 5.6937 | 5.6913 |
| DAC segment, largest deviation from its half-array's mean | ≤ 0.25 % | 0.074 % | 0.063 % | 0.087 % |
| Amplifier open-loop DC gain at 0.4 V differential output | ≥ 80 dB | 84.4 dB | 84.1 dB | 83.5 dB |

DRC (KLayout and Magic) and LVS pass on both cells. Power is the supply's plus what each bench
reference delivers, averaged over every judged conversion; power at the slow and fast corners is
printed for information. The sequencer runs under d_cosim in the converter decks and draws nothing
there, so at the typical corner the convert bench routes it with the flow script, replays the converter
run's decisions on the routed netlist in Icarus over the same conversions, and adds the power that
OpenSTA reads from that activity, the flow's parasitics and the typical Liberty (analog part 267.45 µW,
sequencer 65.42 µW: clock tree 18.30, flip-flops 23.31, logic 23.81). At slow and fast the kit has no
Liberty set at the corner's supply and temperature, so only the analog part is printed. The replay
holds lp low and en high, so the 20 kS/s and standby rows count the analog part alone. With the
sequencer counted the converter fails both rows: the sequencer's clock runs with lp high and with en
low, and its clock tree, clock gates and the registers that take every edge keep drawing. No project
run measures the sequencer there; a gate-level replay of the routed sequencer with lp high and with en
low, outside the project's benches, put the converter above both limits. The model's figures come
from the Python model with the parameters of that corner's block runs, printed by the convert bench
and kept in `records/model.md` with the model's INL, DNL and ENOB against amplitude. The estimate
row's limit of 28 steps follows from the model's error terms (datasheet, Model): where model and transistors take other decisions, their estimates part
by whole steps of the rebuild, 22 where only the last decision differs. Every bench's measurement has a
known-answer test in `tests/`, the deck's own control section run by pytest on an ideal circuit in
seconds, and so do the post scripts, the convert bench's model comparison and the flow script's reading
of its reports. Four planted faults are caught:

| Fault | Slip | Caught by |
|---|---|---|
| miller_cap_shrunk | Miller capacitors drawn 4 × 4 µm | differential phase margin |
| input_pair_short | amplifier input pair drawn at 0.35 µm instead of 2 µm, which lowers the open-loop gain that the model takes | open-loop gain row of the drawn core (62.0 dB at fast) |
| caparray_trim_wide | cf trim of the array drawn 0.5 µm wide | smallest Cs/Cf row |
| amp_reset_late | amplifier input reset held through cycle 54, onto the edge on which array A joins | logic bench |

Outside CI, `make review` on the circuit of commit 80754f2 converted with the model beside the
transistors in seven fixed-seed mismatch samples at the slow corner (records/agreement.toml, extracted
core): zero landed at codes 510 to 514, and the model agreed within 1 LSB on every code of every sample,
with estimates at most 24 steps apart. Without its arrays' output offsets, which the offset block run
now gives it, the model would have parted by up to 3 LSB in the same samples. Earlier, `make review` on
commit d2bb268 (schematic amplifier, drawn array) gave 0.60 to 1.16 LSB
of DC error over 10 mismatch samples at the fast corner, and 0.87 LSB at input common mode 0.75 and
0.85 V. With mismatch the output common mode at the sub-ADC's sampling instants reached 27.5 mV from
vcm, inside the 0.70 to 0.85 V over which the thresholds through the amplifier path are now judged. On
commit fcad448 the late input step of design review B1 gave 0.60 LSB with every input stepped 3, 5 and
10 ns after its sampling edge, as with the input held, and 56.4 LSB at 1 ns, before the top plates
open (typical corner). The overrange runs at typical and fast converted ±1.5 V and ±1.2 V to 1023 and
0 with overrange set, and the small input after each gave the same code as without the overrange.
`make powerup` on the same circuit (slow corner, 10 µs supply ramp, reset released at its end) gave the
steady-supply codes 512, 999 and 25 for conversions 1 and 2 at inputs 0, +0.95 and −0.95 V.
`make crossings` held every row at the six crossings on commit d2bb268. The circuit of fcad448 differs
from the one that CI ran only by two 5 fF wire estimates in the sub-ADC.

The thresholds row's worst sample moved from 9.5 mV to 15.5 mV (sample 23, comparator 6). The
sub-ADC netlist gained the release delay cells ahead of the comparators, and a fixed-seed sample draws
its mismatch in netlist order, so every sample of this run is a new draw of the comparators (design
notes, New mismatch draws in the sub-ADC). The sequencer routes on sky130hd in 1,377 cells (335 of them
taps, 132 flip-flops and 6 clock gates) with 10,981 µm² of cells on a 27,159 µm² die.

## Run time

Commit 19b98d3 counts the routed sequencer in the power row. The convert bench at the typical corner
now routes the sequencer with the flow script on one thread beside its converter runs (10.3 minutes in
CI, ending 23 minutes before the 20 kS/s converter run), and the flow bench runs on one thread instead
of eight, which on this machine took 4.7 core-minutes against 9.8 for the same netlist, so the saving
pays for the convert bench's route. The runs of that commit and of
the later ones that change no figure, each on a clean clone on this idle 8-core machine:

| Commit | Change | Wall time | Core-minutes | 20 kS/s converter runs |
|---|---|---|---|---|
| 19b98d3 | counts the routed sequencer in the power row | 2,164 s (36.1 min) | 269.3 | 33.6 to 34.5 min |
| e1af158 | the flow script's temporary folder and a test | 2,469 s (41.2 min) | 305.1 | 39.1 to 39.5 min |
| 102d66b | a line's wrapping and the pending list | 2,788 s (46.5 min) | 344.0 | about 45 min |
| ac7ea88 | README and datasheet | 2,617 s (43.6 min) | 323.2 | 40.7 to 41.8 min |
| 92f8aa8 | README and datasheet | 2,902 s (48.4 min) | 357.8 | 45.6 to 46.1 min |
| 7ba0874 | documents and the about text of four sign-off rows | 2,033 s (33.9 min) | 255.4 | 31.5 to 32.4 min |
| e229cd9 | README and pending list | 2,338 s (39.0 min) | 288.2 | 36.4 to 37.6 min |

Every figure was the same in all seven. The machine's speed moved by about 40 % between them, and the
20 kS/s converter run, on one thread and past its 25-minute target, sets CI's length. CI is past its
30-minute aim in every run and past its 45-minute limit in two, and the item stays in
`signoff/pending`.

The whole of `.ci/run` on the clean clone of commit a4a0b96, which adds the 20 kS/s mode, took 2,485 s
(41 min) of wall time and 304.7 core-minutes on this idle 8-core machine, against 1,456 s and 184.7
core-minutes for the commit before it. The growth is the convert bench's converter run at 20 kS/s
(12 conversions and 8,100 idle cycles, 23 to 26 minutes on one thread in runs made beside others
while it was built, so at or above its 25-minute target), its settle run after a wake (about 6
minutes a corner) and the standby bench (seconds). An idle cycle costs about 18 Newton iterations
however few breakpoints the deck sets, and no saving that keeps every figure was found to pay for the
new runs. The run stays under 45 minutes but far past its 30-minute aim, and the item stays in
`signoff/pending`. The figures below are from earlier commits.


The whole of `.ci/run` on the clean clone of commit 80754f2 took 1,439 s (24 min) of wall time on this
8-core machine, and 184 core-minutes of processor time summed over every process that it waited for
(CI prints both). The previous commit, eab494c, run the same way on the same machine right after it,
took 1,315 s and 165 core-minutes; on the machine that landed it, it had taken 2,123 s and 274
core-minutes, so the machine sets much of the figure. The run of commit 4a8ee21, which adds the last
known-answer tests and the start-up bench's live-bias window, with nothing else on the machine, took
1,404 s and 179.4 core-minutes, and the run of commit c149368, which changes only documents, took
1,803 s and 231.3 core-minutes with nothing else on the machine, every bench 25 to 30 % slower than in
the run before it, and that of commit 78c7608, also documents only, 1,919 s and 244.6 core-minutes.
Every figure of both configurations was the same in all four runs. By bench, from
each run's start and end in the run of 80754f2, with the run of eab494c beside it:

| Bench | Runs | Minutes a run in CI | Core-minutes | Core-minutes, eab494c |
|---|---|---|---|---|
| gain | 30 | 1.7 to 3.9 | 80 | 73 |
| convert (converter, and the block runs beside it on a second thread) | 3 | 17.0 to 17.7 | about 71 | about 58 |
| thresholds | 34 | 0.5 to 0.7 | 21 | 21 |
| hold | 3 | 2.6 | 8 | 7 |
| overrange (two decks on two threads) | 3 | 2.2 to 2.3 | 7 | 6 |
| settle | 3 | 1.7 to 1.8 | 5 | 5 |
| flow | 1 | 6.1, on up to 8 threads | | |
| stability, startup, logic, and the faults' reruns | 13 | 0.1 to 0.2 | 1 | 1 |
| drawn core: its rows, DRC, LVS and extraction, beside the main run | | | about 3 | about 3 |

The work added by 80754f2 is the offset block run of the convert bench (1.6 min a corner, on the
second thread, which ends about 10 minutes before the converter does) and about 25 s of known-answer
tests, about 5 core-minutes in all and no wall time beyond the tests. The rest of the difference
between the two runs lies in decks that did not change: the converter ran 14.5 to 15.5 min in the run
of eab494c and 17.0 to 17.7 min in that of 80754f2, and the gain bench 8 % longer. The same offset deck
run four times back to back on the idle machine took 46 to 67 s, so single runs on this machine vary by
that much. No saving that keeps every figure was found to pay for the offset run: two thirds of the
settle deck's points lie in its CMFB warm-up, whose shortening moves the settle figure (see the
attempts below), and the convert bench's settle block run is what gives the model its settling error.

The same work took 23 to 32 minutes of wall time and 179 to 245 core-minutes on this machine, which
straddles the 30-minute aim and passes the 180 core-minutes that would fit a 2-core machine's 120
minutes, and the machine that landed eab494c took 36 minutes for it, so the item stays in
`signoff/pending`. The time goes into the transistor models: the converter
holds 1,230 MOSFETs whose models carry a body-resistance network, and their evaluation takes three
quarters of the processor time, about 7.6 ms a Newton iteration. The gain bench is the largest part,
because each of its 30 samples runs three conversions of the whole analog top with the real sub-ADC as
load, which is what the residue gain row and design review A2 ask for.

Attempts, each measured on one run:

| Attempt | Bench | Effect |
|---|---|---|
| 5 ns maximum step, trapezoidal clock | convert, typical | about 52 min to 36.7 min, same codes |
| sine clock with one breakpoint a cycle, 20 ns maximum step | convert, typical | 36.7 min to 24.4 min, same codes; in use |
| device bypass | convert and gain | 8 % faster on the converter and 25 % on part of the gain bench, but it moves the residue by 0.25 to 1.3 mV; dropped |
| three conversions back to back after one reset | gain, slow sample 1 | 8.2 to 7.0 min with seven other runs sharing the machine; in use |
| larger iteration limit, larger truncation tolerance | gain, first 82 cycles | no change in points or iterations |
| Gear integration | gain, slow sample 1 | 30 % more points; dropped |
| digital clock from d_osc instead of the sine clock | gain, first 82 cycles | no saving |
| sub-ADC strobe held low, its latches in reset in every amplify window | gain, slow sample 1 | 6,573 to 5,767 points, 687 to 601 s of analysis with other runs sharing the machine, outputs within 16 µV; in use |
| block runs on a second thread beside the converter | convert | the convert bench's wall time from 36 to about 27 min; in use |
| two conversions instead of three | gain | array B's slope then spans two DAC levels (design notes, Two conversions in the gain bench); dropped |
| 5 ns maximum step with 1 ns breakpoints through the settling window | settle, slow | 25 % less analysis time, settle_ns 0.6 ns longer; not used, the measurement changes |
| 20 ns maximum step | thresholds, slow, nominal | no faster, and the comparators' errors moved by 1 mV; dropped |

A profile of one gain sample at the slow corner (7,744 accepted and 2,319 rejected points, 37,192
Newton iterations, 6,789 circuit equations) showed that two thirds of its points fell in the track
phases after each reset, where the sequencer refreshes the CMFB every few cycles; that gave the
back-to-back attempt. The converter run at one corner took 16.9 to 17.7 min on one thread in the run of
80754f2 and 20.3 to 21.6 min in that of c149368 on the same machine, about its 20-minute target, and
26.2 to 26.5 min on the machine that landed 34d0b19.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, Magic, Netgen, KLayout, the sky130A PDK
under `$PDK_ROOT`, and OpenROAD with OpenSTA (`sta`), Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`. The Python
scripts need numpy and scipy, and the plot scripts matplotlib. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failing item is on the pending list, `signoff/pending`, with its reason.

| Command | Does |
|---|---|
| `make` | builds the sequencer for d_cosim and runs the convert bench at the typical corner: the block runs, the 16 DC inputs and zero on transistors, and the model beside them |
| `make layout` | builds the drawn cells' GDS into build/gds/ |
| `make test` | the unit tests, then `signoff run` on signoff/biera_core.toml and signoff/biera.toml, then prints `signoff/pending` |
| `make logic` | the self-checking logic bench and the reset test in Icarus |
| `make flow` | the OpenROAD flow of biera_ctrl to detailed route, with its slack and violations |
| `make model-records` | the model's INL and DNL over all codes and its ENOB against amplitude at each corner, from the last sign-off run's block runs, into records/model.md and the model plots |
| `make crossings` | the short benches at the six crossings of process, supply, temperature and passives |
| `make review` | the converter runs of the design review: input common mode, late input step, fast corner with mismatch, overrange inputs, and the model beside the converter in seven mismatch samples at the slow corner |
| `make powerup` | the converter at the slow corner from a 10 µs supply ramp with reset released at its end |
| `signoff sim signoff/biera.toml BENCH --corner typical` | one bench at one corner while designing |

CI runs `.ci/run`, which installs its packages, builds from source and runs `make test`.

## Documents

- `doc/datasheet.rst`: the reference manual, with the characteristics at the three corners and the main curves.
- `doc/design_review.rst`: the findings of the design reviews, their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met during the work, with cause and fix.
- `records/model.md`: the model's INL, DNL and ENOB against amplitude at each corner, generated by `make model-records` from a sign-off run.

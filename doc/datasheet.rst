BIERA cyclic ADC
================

BIERA is a fully differential cyclic analog-to-digital converter for SKY130. It converts a ±1 V
differential input into a 10-bit code at 200 kS/s from one supply of 1.62 to 1.98 V over 0 to 85 °C.
The clock, the references and the common-mode voltages are supplied by the host, and there is no trim.
A 20 kS/s mode powers the bias, the amplifier and the ladder down between conversions, and a
power-down pin holds them down for as long as the host holds it low. The sequencer keeps its clock in
both, and with it counted the converter fails the power rows of the mode and of the power-down (see
Power).

The converter uses adaptive sub-ranging, as described in K. Jędrzejewski, "The Matlab Toolbox for
Simulation Analysis and Design Support of New Adaptive Sub-ranging A/D Converters", sections II and III.
In each of four cycles a 3-bit flash sub-ADC decides, a capacitor sub-DAC subtracts the decision, and a
switched-capacitor stage amplifies the residue by C = 5.70. The gain is set by the saturation bound of
that paper, C = (D − (ΔAMP+ΔS/H)) / ((Q/2+ΔTH+ΔDAC)(1+δC)), with D = 1 V, Q = 250 mV, ΔAMP+ΔS/H = 50 mV,
ΔTH = 30 mV, ΔDAC = 10 mV and δC = 1 %, so a residue never leaves the amplifier's range even with
every error at its budget. Because C is not a power of two, the sequencer rebuilds the code as
V̂k = V̂k−1 + Lk·yk with Lk = Lk−1/C in 16-bit fixed point and rounds V̂ to 10 bits.

Block diagram
-------------

::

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
                         ◄─────────────────────┤                │
                                               └────────────────┘

One residue amplifier serves two capacitor arrays, A and B. The input is sampled on the bottom plates
of array A. The three residue amplifications alternate A, B, A, so that one array amplifies while the
other samples the amplifier's output. The sub-ADC samples on the same edges as the arrays, through its
input multiplexer, and decides before each amplification and once after the last.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - biera_ota
     - Two-stage fully differential Miller amplifier with a cascoded pfet_01v8_lvt input pair of
       200 µm² a device, an NMOS common-source second stage, and a switched-capacitor CMFB with its own
       common-mode amplifier, holding the output common mode at vcm = 0.80 V. Drawn.
   * - biera_caparray
     - Four half-arrays of 67 cap_mim_m3_1 units of 3 × 3 µm: seven DAC segments of 8 units, one unit
       switched to vcm, and Cf of 10 units, so Cs/Cf = 57/10. Common centroid with a ring of dummies.
       Drawn.
   * - biera_comparator
     - StrongARM latch with a NAND SR latch. A MIM input capacitor a side samples the signal with the
       gate at vcm and then moves to its ladder tap, so the latch compares at a fixed common mode.
   * - biera_ladder
     - res_high_po ladder on its own reference pins, taps at 0.800 V ± k × 0.125 V, decoupled.
   * - biera_bias
     - Constant-gm bias on res_high_po with start-up, 5 µA into the amplifier.
   * - biera_tgate
     - Transmission gate used for every switch.
   * - biera_ctrl
     - Sequencer, decision registers and code rebuild, synthesisable SystemVerilog.

Pins
----

.. list-table:: biera_analog
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - Input, ±1 V differential about a common mode of 0.80 V ± 50 mV.
   * - vrefp, vrefn
     - in
     - DAC references, 1.2453125 V and 0.3546875 V. They carry only the DAC's charge.
   * - vladp, vladn
     - in
     - Ladder references at the same voltages, on their own pins so that the ladder current does not
       shrink the DAC span.
   * - vcm
     - in
     - 0.80 V, output common mode and bottom-plate park level.
   * - vcmi
     - in
     - 0.40 V, amplifier input common mode.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.
   * - phase controls
     - in
     - One line a switch group, from biera_ctrl.
   * - cmp[6:0]
     - out
     - Comparator decisions, thermometer coded, comparator 0 at the lowest threshold.
   * - amp_pd
     - in
     - High stops the bias cell and with it the amplifier. While it is high, b_out and b_park
       together hold the amplifier outputs at vcm.
   * - lad_pd
     - in
     - High opens the ladder at both ends, so it draws no current from vladp.

.. list-table:: biera_ctrl
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 20 MHz clock, rising edge active.
   * - rst_n
     - in
     - Asynchronous reset, active low.
   * - cmp[6:0]
     - in
     - Comparator decisions.
   * - lp
     - in
     - High selects 20 kS/s. Passes a two-flop synchroniser and is read between conversions only.
   * - en
     - in
     - Low powers the bias, the amplifier and the ladder down after the conversion in progress; the
       sequencer keeps its clock. Passes a two-flop synchroniser. Reads as high from reset until two
       edges after its release.
   * - phase controls
     - out
     - Track, top-plate, amplify, DAC, park and Cf reset lines for arrays A and B; amplifier input
       reset and output short; multiplexer select; comparator sample, signal, tap and strobe; CMFB
       refresh. Every control changes right after a rising edge.
   * - amp_pd, lad_pd
     - out
     - Power-down of the bias and amplifier, and of the ladder (see 20 kS/s mode and power-down).
   * - code[9:0]
     - out
     - Output code, 512 at zero input, clamped to 0 and 1023.
   * - code_valid
     - out
     - High for one cycle when code holds a new conversion.
   * - overrange
     - out
     - High with code_valid when the rebuilt value of that conversion lay outside codes 0 to 1023,
       so that code was clamped. It holds until the next code.
   * - estimate[15:0]
     - out
     - V̂ before rounding, two's complement, 2⁻¹⁴ V a step.

Timing
------

A conversion takes 100 cycles of the 20 MHz clock. Array A tracks the input from cycle 97 to cycle 49.
The sampling instant is the rising edge of cycle 50, on which the top plates of A and the comparator
gates open together. The bottom plates of A, the multiplexer's input switches and the comparators'
signal switches are switched off on the same edge, but their drivers release them through two delay
cells, about 1 to 2 ns after the top plates, so the input must hold only until then. The first
decision is registered at cycle 54 and the residue is amplified on A from 55 to 65, sampled by B and
the sub-ADC at 65, amplified on B from 70 to 80, sampled at 80, amplified on A from 85 to 95, and
decided for the last time at 99. Each amplification has 500 ns from
its first edge to the edge that samples it. The CMFB is refreshed only in the gap cycles between
amplifications.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Rising clock edge
   * - conversion n starts tracking
     - 100·n after the first rising edge that follows the release of rst_n
   * - sampling instant
     - 100·n + 50
   * - code and code_valid of conversion n
     - 100·(n + 1), a latency of 50 cycles (2.5 µs) from the sampling instant
   * - first code_valid after reset
     - edge 200, for conversion 1

After reset, conversion 0 is a warm-up in which the sequencer refreshes the CMFB every four cycles of
the track phase, because the CMFB capacitors hold no defined charge. Its code is never flagged valid.
A reset asserted in the middle of a conversion aborts it, and the sequence restarts as after power-up.

The aperture delay is the time from the sampling edge to the top-plate and comparator-gate controls
crossing half the supply, and the release is the same for the latest of the input, multiplexer and
comparator signal switches. Both come from the hold bench (``benches/hold.sp``, extracted core), in
which the logic's outputs reach the drivers with 1 ns edges, so they leave out the sequencer's own
clock-to-output delay. The hold time is set at 5 ns: an input that steps full scale (+0.95 V to
−0.95 V) 5 ns after the sampling edge moves the first residue by at most 0.5 LSB referred to the input,
and the CI run gave 0.00 LSB at every corner.

.. list-table:: Sampling switches after the sampling edge (hold bench, CI run of commit 80754f2)
   :header-rows: 1
   :widths: 55 15 15 15

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Aperture delay, top plates and comparator gates through half the supply
     - 2.30 ns
     - 2.62 ns
     - 2.14 ns
   * - Release of the input, multiplexer and comparator signal switches
     - 3.68 ns
     - 4.53 ns
     - 3.08 ns
   * - First residue with the input stepped 5 ns after the edge, less held (limit ±0.5 LSB)
     - 0.00 LSB
     - 0.00 LSB
     - 0.00 LSB
   * - Comparator 6's sample with the same step, less held, referred to the input
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV

The track after a conversion whose code clamped refreshes the CMFB every four cycles, as after reset,
because a residue that rails pulls the shorted outputs and the CMFB gate below ground in the gaps of
that conversion. The following conversion is correct and flagged valid. Inputs up to ±1.5 V
differential, each inside the rails, give codes 1023 and 0 with overrange set.

20 kS/s mode and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With lp high the converter runs from the same 20 MHz clock and idles for 900 cycles after each
conversion, so that a frame is 1000 cycles (50 µs). While it idles, the counter holds at cycle 0 of the
next conversion's track. The bias cell, and with it the amplifier, is off (amp_pd), the ladder is open
at both ends (lad_pd), and the output and park switches of array B together hold the amplifier outputs
at vcm. Every other control keeps its track value, so array A and the comparators track the input
throughout. A conversion that follows an idle stretch starts its amplifier with its track, 2.75 µs
ahead of the first amplification, and refreshes the CMFB every four cycles of that track, as after
reset. Its ladder joins at cycle 40, 12 cycles ahead of the first tap phase. The sampling instant, the
decisions and the 2.5 µs latency are those of a 200 kS/s conversion.

With en low the converter idles in the same state from the end of the conversion in progress until en
rises. Over a long power-down the CMFB capacitors lose their charge, so the conversion after en rises
is a warm-up, as after reset, and its code is not flagged valid.

lp and en each pass two flip-flops and are read only on the edge that ends a conversion and on every
idle cycle. A change that reaches the pin before the rising edge that starts cycle 98 takes effect at
the end of that conversion, and a later one at the end of the next. A low pulse of en that ends before
it is read is not seen.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Change
     - Takes effect
     - First code after it
   * - lp rises
     - At the end of the conversion in progress. The next conversion starts after 900 idle cycles.
     - Correct and flagged valid.
   * - lp falls in a conversion
     - At its end. The next conversion follows at once.
     - Correct and flagged valid.
   * - lp falls while idle
     - Two edges later the idle stretch ends and a woken conversion starts.
     - Correct and flagged valid.
   * - en falls
     - At the end of the conversion in progress, whose code is valid, or two edges later while idle.
     - None until en rises.
   * - en rises
     - Two edges later a woken conversion starts.
     - Not flagged valid (warm-up). The next code is correct and flagged valid.
   * - rst_n released
     - lp reads as low and en as high until two edges after the release, so conversion 0 always runs
       at 200 kS/s.
     - As after reset at 200 kS/s.

Electrical characteristics
--------------------------

All figures in this section come from the CI run of commit 19b98d3 (a whole ``.ci/run`` in a clean
clone, SIGNOFF PASS on both configurations). The netlist column says what was simulated: "extracted
core" means the drawn amplifier and capacitor array from their C-only extraction with every other
block from its schematic; "amplifier schematic" means the amplifier's schematic core with the extracted
array; "model" means the Python model with the parameters of that corner's block runs. Corners: typical
tt, 1.8 V, 27 °C; slow ss, 1.62 V, 0 °C, high resistors and capacitors; fast ff, 1.98 V, 85 °C, low
resistors and capacitors. Mismatch rows take the worst of 30 fixed-seed samples at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 21

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Netlist
   * - Resolution
     - 
     - 10 bits
     - 10 bits
     - 10 bits
     - 
   * - Conversion rate (20 MHz clock)
     - 
     - 200 kS/s
     - 200 kS/s
     - 200 kS/s
     - 
   * - DC error of 16 inputs over ±0.95 V, after the zero code
     - ≤ 2 LSB
     - 0.60 LSB
     - 0.60 LSB
     - 0.60 LSB
     - extracted core
   * - Offset, code at zero input less 512
     - 
     - 0
     - 0
     - 0
     - extracted core
   * - ENOB, 0.98 V peak sine
     - ≥ 9.0 bits
     - 9.644
     - 9.645
     - 9.623
     - model
   * - SINAD, 0.98 V peak sine
     - 
     - 59.65 dB
     - 59.65 dB
     - 59.52 dB
     - model
   * - Model against transistors, largest code difference, 16 inputs and zero
     - ≤ 1 LSB
     - 1
     - 0
     - 1
     - model, extracted core
   * - Model against transistors, largest estimate difference in steps of 2^−14 V, and conversions
       with other decisions
     - ≤ 28
     - 22, 1 of 17
     - 2, 1 of 17
     - 22, 1 of 17
     - model, extracted core
   * - Worst INL, worst DNL (records/model.md)
     - 
     - −0.72, −0.55 LSB
     - −0.70, −0.45 LSB
     - −0.74, −0.58 LSB
     - model
   * - Power, supply and references, with the routed sequencer at typical (analog part alone at slow
       and fast)
     - ≤ 500 µW at typical
     - 332.9 µW
     - 198.7 µW
     - 399.4 µW
     - extracted core and routed sequencer
   * - Residue amplifier settling to 0.05 % of a 1 V step
     - ≤ 400 ns
     - 237.6 ns
     - 312.7 ns
     - 180.3 ns
     - extracted core
   * - Differential phase margin, amplify phase
     - ≥ 60°
     - 70.9°
     - 71.3°
     - 70.4°
     - amplifier schematic
   * - Common-mode phase margin, amplify phase
     - ≥ 45°
     - 63.7°
     - 65.5°
     - 62.4°
     - amplifier schematic
   * - Differential crossover frequency
     - 
     - 5.68 MHz
     - 4.67 MHz
     - 6.81 MHz
     - amplifier schematic
   * - Open-loop DC gain at 0.4 V differential output
     - ≥ 80 dB
     - 84.4 dB
     - 84.1 dB
     - 83.5 dB
     - drawn amplifier, extracted
   * - Residue gain, worse of arrays A and B
     - 5.6715 to 5.7285
     - 
     - 5.6878 (−0.21 %)
     - 
     - extracted core, 30 samples
   * - Residue amplifier output offset
     - ±30 mV
     - 
     - −21.3 mV
     - 
     - extracted core, 30 samples
   * - Drawn Cs/Cf, range over the four half-arrays
     - 5.6886 to 5.70
     - 5.6926 to 5.6953
     - 5.6937 to 5.6960
     - 5.6913 to 5.6945
     - extracted array
   * - Sub-ADC threshold error
     - ≤ 30 mV
     - 
     - 14.5 mV
     - 
     - schematic, 30 samples
   * - Output common mode less vcm at the sub-ADC's sampling instants
     - ±10 mV
     - 1.7 mV
     - 4.8 mV
     - −0.6 mV
     - extracted core
   * - Hold: first residue with a full-scale step 5 ns after the sampling edge, less held
     - ±0.5 LSB
     - 0.00 LSB
     - 0.00 LSB
     - 0.00 LSB
     - extracted core
   * - Overrange: first residue of a 0.2 V conversion after a +1.5 V one, less without it
     - ±0.5 LSB
     - −0.055 LSB
     - −0.074 LSB
     - −0.024 LSB
     - extracted core
   * - Overrange: output common mode at that residue, less without it
     - ±5 mV
     - −1.9 mV
     - −1.7 mV
     - −2.6 mV
     - extracted core
   * - Amplifier noise, input-referred, 1 Hz to 1 GHz (estimate)
     - 
     - 95 µV
     - 84 µV
     - 115 µV
     - amplifier schematic
   * - Bias start-up from a supply ramp
     - ≤ 10 µs
     - 1.29 µs
     - 1.41 µs
     - 1.19 µs
     - bias schematic

The residue gain stays within the 0.25 % stretch window too (5.68575 at least). The stretch is thin at
the slow corner, where the worst sample is 2.1 × 10⁻³ above the window's lower end.

20 kS/s mode
~~~~~~~~~~~~

With lp high the conversion itself is the 200 kS/s conversion, from an amplifier and a ladder woken in
its track (see Timing), so the rows below are the mode's own. The bias is the same in both modes, so the
stability rows above hold for the mode too, and the bias cell's start-up is judged again after every
wake. Figures from the same CI run: the converter at 20 kS/s (``benches/convert_lp.sp``), the settle
run after a wake (``benches/settle_wake.sp``, 10 µs asleep with the outputs held, as in a gap) and
the standby bench (``benches/standby.sp``, 100 ms into a power-down).

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 21

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Netlist
   * - Conversion rate (20 MHz clock, 1000-cycle frame)
     - 
     - 20 kS/s
     - 20 kS/s
     - 20 kS/s
     - 
   * - DC error of 8 inputs over ±0.95 V, after the mode's zero code
     - ≤ 2 LSB
     - 0.60 LSB
     - 0.60 LSB
     - 0.60 LSB
     - extracted core
   * - Offset, code at zero input less 512
     - 
     - 0
     - 0
     - 0
     - extracted core
   * - 200 kS/s, 20 kS/s, 200 kS/s: largest error of any valid code after the 20 kS/s zero code
     - ≤ 2 LSB
     - 0.60 LSB
     - 0.60 LSB
     - 0.60 LSB
     - extracted core
   * - ENOB, 0.98 V peak sine, settling error after a wake
     - ≥ 9.0 bits
     - 9.644
     - 9.645
     - 9.623
     - model
   * - Power of the analog part, supply and references, over eight whole frames; the converter
       fails the row with the sequencer counted
     - ≤ 40 µW at typical
     - 24.6 µW
     - (19.2 µW)
     - (40.1 µW)
     - extracted core
   * - Power of the analog part with en low, 90 to 100 ms into the power-down; the converter
       fails the row with the sequencer counted
     - ≤ 1 µW at typical
     - 0.0191 µW
     - (1.6 µW)
     - (3.04 µW)
     - extracted core
   * - Settling to 0.05 % of a 1 V step in the first amplification after a wake
     - ≤ 400 ns
     - 238.6 ns
     - 314.7 ns
     - 180.0 ns
     - extracted core
   * - Bias current within 1 % after a wake
     - ≤ 10 µs
     - 0.46 µs
     - 0.54 µs
     - 0.44 µs
     - extracted core
   * - Output common mode less vcm at the sub-ADC's sampling instants of woken conversions
     - ±10 mV
     - −1.4 mV
     - 5.1 mV
     - −3.7 mV
     - extracted core
   * - Ladder taps before the first strobe of woken conversions, less at 200 kS/s
     - ±1 mV
     - 0.40 mV
     - 0.38 mV
     - 0.32 mV
     - extracted core

A woken amplifier has 2.75 µs from the start of the track to its first amplification, and its bias comes
within 1 % in 0.44 to 0.54 µs (the wake-up time). The ladder joins 0.6 µs before its first tap phase and
settles within tens of nanoseconds. The analog part's power with en low at slow and fast lies above the
typical corner's 1 µW limit, which those corners do not carry: in the operating point at slow about 1 µA
flows through the transistors of the kit's delay cells in the switch drivers, about 70 nA a device with
every input at a rail, which was not traced further, and at fast it is leakage at 85 °C.

Power
-----

Power at the typical corner, from the CI run of commit 19b98d3 (extracted core and routed sequencer).
At 200 kS/s it is averaged over every judged conversion of the convert bench, at 20 kS/s over eight
whole 1000-cycle frames of the converter run at 20 kS/s. A reference that sinks current is not
credited.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Source
     - 200 kS/s
     - 20 kS/s
   * - vdd: amplifier, bias, comparators, switch drivers
     - 236.0 µW
     - 22.68 µW
   * - vladp, ladder
     - 31.0 µW
     - 1.88 µW
   * - vrefp and vrefn, DAC charge
     - 0.46 µW
     - 0.038 µW
   * - vcm and vcmi
     - 0.007 µW
     - below 0.001 µW
   * - Analog part
     - 267.4 µW
     - 24.6 µW
   * - biera_ctrl, routed: clock tree 18.3 µW, flip-flops 23.3 µW, logic 23.8 µW
     - 65.4 µW
     - not measured
   * - Total
     - 332.9 µW
     - above the 40 µW limit with the sequencer counted (analog part 24.6 µW)
   * - Energy a conversion
     - 1.66 nJ
     - not known, the total being above 40 µW (analog part 1.23 nJ)
   * - Walden figure of merit, P / (2^ENOB · fs), with the model ENOB of the row above
     - 2.08 pJ (ENOB 9.644)
     - not known, the total being above 40 µW (analog part 1.54 pJ, ENOB 9.644)

At 20 kS/s the amplifier and bias draw their full current for the 100 cycles of each conversion and the
ladder for its last 60, and the rest of the frame costs the analog part only leakage. The 200 kS/s
figures are the convert bench's. At the slow and fast corners the analog part draws 198.7 and 399.4 µW
at 200 kS/s and 19.2 and 40.1 µW at 20 kS/s. With en low the analog part draws 0.0191 µW at typical.

The sequencer runs under d_cosim in the converter benches and draws nothing there. At 200 kS/s and the
typical corner the convert bench routes it with the flow script, replays the converter run's decisions
on the routed netlist in Icarus over the same conversions, and reads its power with OpenSTA from that
activity, the flow's parasitics and the typical Liberty. The kit's Liberty sets do not match the slow
and fast corners, so the totals there are the analog part's. The replay holds lp low and en high, so
the figures at 20 kS/s and with en low are the analog part's. With the sequencer counted the converter
fails the 40 µW row at 20 kS/s and the 1 µW row with en low: the sequencer reads lp and en on the
clock, so its clock runs in both states, and its clock tree, its clock gates and the registers that
take every edge keep drawing. No project run measures the sequencer there; a gate-level replay of the
routed sequencer with lp high and with en low, outside the project's benches, put the converter above
both limits.

Model
-----

The Python model in ``model/biera_model.py`` follows the conversion stage by stage with every error
term of the specification. At each corner the convert bench runs the block decks first and gives the
model what they measure:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Block run
     - Use in the model
   * - Cs/Cf of arrays A and B, Cs and Cf
     - caparray (extracted array)
     - residue gain of each amplification; kT/C of the sampling and residue capacitors at the corner's
       temperature
   * - the seven DAC segments of each half-array
     - caparray (extracted array)
     - each segment's share of Cs, the mean of the array's two halves. Comparator k switches segment k,
       so a DAC level is the span times the shares of the fired comparators' segments less those of
       the others
   * - open-loop gain at 0.4 V a side, input offset
     - stability (amplifier schematic core, extracted array, amplify-phase network)
     - finite-gain factor 1/(1 + 1/(A0·β)), with A0 near the residues' swing, where it is lowest;
       offset reaches each residue through 1/β
   * - error at the sampling edge
     - settle
     - factor (1 − error) on the residue gain
   * - seven thresholds
     - thresholds (nominal)
     - sub-ADC decisions, carrying the ladder's and comparators' INL and DNL
   * - amplifier noise, β
     - noise (.noise of the amplify-phase network, amplifier schematic core, extracted array)
     - input-referred rms, added to each residue through 1/β, and β as the inverse of the mid-band
       noise gain. The noise is an estimate: ngspice has no periodic noise analysis, so the noise of
       the clocked circuit is taken from .noise integrated over the closed-loop bandwidth
   * - output offset of arrays A and B, DAC span
     - offset (biera_analog under the sequencer, decisions forced to four comparators)
     - A samples 0.125 + 0.125/5.7 V and amplifies it, B samples that residue and amplifies it, both
       with a DAC level of +125 mV. Each residue less what the model's gain and DAC level make of the
       value held is the array's whole output offset: the amplifier's offset through 1/β and the
       charge injection of the top-plate, reset and short switches. The model adds it to every
       residue that the array amplifies, as the stability run's amplifier offset through 1/β plus the
       array's own remainder. The span is vrefp − vrefn at the DAC's pins at the two sampling
       instants, as the references deliver it through 50 Ω

The offset run instantiates biera_analog after the sequencer exactly as the converter deck does. A
fixed-seed mismatch sample draws the devices in netlist order, so the offset run sees the converter's
own draw of the amplifier and the switches. The other block runs list their blocks in other orders and
see other draws of the same statistics. For the offset that is why the array's remainder holds the
difference between the two draws of the amplifier; for the thresholds it moves only decisions that the
redundancy corrects, and for the noise only the estimate.

The model's code rebuild is bit-exact with biera_ctrl (the same weights 2048, 359, 63 and 11, the same
rounding and the same clamp), which the unit tests check on the sequencer's own decision cases. ENOB
follows IEEE Std 1241 (IEEE Standard for Terminology and Test Methods for Analog-to-Digital
Converters): a four-parameter sine fit to a coherent 0.98 V peak sine of 127 cycles in 4096 samples,
noise drawn with a fixed seed, NAD the rms of the fit residual and ENOB = log2(FSR / (NAD·√12)) with
FSR = 2 V. The sine stops 20 mV short of full scale, because the offset budget would otherwise clip a
±1 V sine at codes 0 and 1023 (design review R7).

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The convert bench compares the model with the transistors on each of its 17 judged conversions
(zero and the 16 DC inputs) in three ways: the code (``agree_lsb``, at most 1 LSB, the specification's
row), the four decision counts (``decisions_differing``, printed), and the 16-bit estimate
(``agree_estimate``, in steps of 2^−14 V, the project row ``estimate_agreement``). The sequencer prints
its decisions and estimate with each code, and the bench checks that the estimate is the rebuild of
the decisions.

The estimate is a function of the four decisions alone, so a model that takes the transistors'
decisions gives their estimate exactly. Where they part, the estimate moves by a whole step of the
rebuild: 2·K4 = 22 (1.34 mV) where only decision 4 differs, and 16 or −6 where decision 3 differs and
decision 4 makes up for it, because 2·K3 = 126 is not exactly 5.70 times 22. Two converters whose
transfer curves stand δ apart at the input therefore part by at most the largest rise of the
estimate's staircase over δ. A sweep of the model over ±0.95 V in steps of 4.75 µV, with the gain and
thresholds of the slow corner, gives 22 up to δ = 0.35 mV, 28 from 0.35 to about 0.9 mV, and 38 and
more beyond.

The model's own error terms bound δ, and each is given an allowance. Its offset is measured at the
same corner and mismatch draw, but in a run of one conversion after reset rather than after the
converter's warm-up: 0.1 mV at the input is allowed. Its residue gain, from Cs/Cf, A0 and the settling
error, is allowed 0.1 % from the slope that the gain bench measures, which is ε·165 mV = 0.165 mV at the
largest residue. At typical without mismatch the model's gains from the parameters of the CI run of
commit 80754f2 (5.6926 on A and 5.6912 on B) stand 0.01 % and 0.03 % from the slopes that the gain
bench gave on the same circuit (5.6920 and 5.6897, ``signoff sim``, extracted core). Its span is the
offset run's, allowed 0.02 % (0.175 mV at the first DAC level) from what the converter sees at its own
sampling instants, and in that CI run the two agree to the printed 0.890625 V at every corner.
Threshold errors, known to the thresholds bench's 1 mV step, move only which steps are taken. The
allowances add to 0.44 mV, inside the band in which the estimates part by at most 28, and that is the
row's limit. ``tests/test_model.py`` repeats the sweep with each term at both signs.

A model that is off by more than about 0.9 mV (0.46 LSB) at the input can exceed the limit, and the
offset error that design review B11 found (1 to 4 LSB) would have. At the nominal corners the
transistor converter is itself within about half a millivolt of an ideal one (gains 0.12 to 0.18 % low, array
offsets below 0.16 mV at the input), so there the row cannot tell the model from an ideal model. An
ideal model on the inputs and decisions of the CI run of commit 80754f2 would also give 22 at every
corner, with 3 of the 17 conversions taking other decisions against the model's 1, 0 and 2. The
mismatch samples of ``make review``, where the offsets reach several LSB, tell them apart.

The parameters of the CI run of commit 80754f2, as the convert bench printed them:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - Cs/Cf, array A and array B
     - 5.6953, 5.6939
     - 5.6960, 5.6948
     - 5.6944, 5.6928
   * - Cs and Cf a side
     - 1211 fF, 212.7 fF
     - 1418 fF, 249.0 fF
     - 1027 fF, 180.4 fF
   * - DAC segment shares of Cs, range over the seven, array A and array B
     - 0.14034 to 0.14036, 0.14031 to 0.14041
     - 0.14034 to 0.14036, 0.14032 to 0.14040
     - 0.14034 to 0.14037, 0.14030 to 0.14042
   * - open-loop gain A0 at 0.4 V a side
     - 84.0 dB
     - 83.4 dB
     - 83.1 dB
   * - feedback factor β (inverse noise gain)
     - 0.132
     - 0.134
     - 0.129
   * - settling error at the sampling edge
     - −0.4 ppm
     - −0.1 ppm
     - −0.1 ppm
   * - thresholds, worst error
     - 2.5 mV
     - 3.5 mV
     - 2.5 mV
   * - output offset of array A and array B beyond the amplifier's
     - −0.31 mV, +0.62 mV
     - −0.23 mV, +0.30 mV
     - −0.40 mV, +0.90 mV
   * - DAC span
     - 0.890625 V
     - 0.890625 V
     - 0.890625 V
   * - amplifier noise, input-referred (estimate)
     - 95 µV
     - 84 µV
     - 115 µV

The amplifier's offset at nominal mismatch is below 1 µV at every corner, and each array's own output
offset is below 1 mV (0.16 mV at the input). A sampled value within a few tenths of a millivolt of a
threshold can still take the other decision in the model, as zero input does at the fast corner, where
the thresholds bench puts comparator 3 at +0.5 mV and the converter decides four. The estimates still
agree within 18 steps there, and the code of −0.823 V, whose fourth decision differs, lands one code
apart. The model's INL, DNL and
ENOB against amplitude are in ``records/model.md``, made by ``make model-records`` from the same run:
the ENOB is flat at 9.6 to 9.7 bits from 0.1 V to 0.98 V of amplitude, and no code is missing.

Logic implementation
--------------------

biera_ctrl is placed and routed by the PDK's stock OpenROAD flow on sky130hd (``flow/``, one
script, ``make flow``) with a 50 ns clock, the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V)
Liberty corners timed together and a 5 % derate. Outputs are constrained to be valid 5 ns after the
edge into 50 fF, and the decisions arrive 10 ns after the edge. It routed with a worst setup slack of
0.679 ns, a worst hold slack of 0.108 ns and no detailed-route violation, in 1,377 cells (335 taps,
132 flip-flops, 6 clock gates), 10,981 µm² of cells on a 27,159 µm² die.

Most registers hold for tens of cycles of a conversion, so each group takes its clock through a
latch-based clock gate (``rtl/biera_clock_gate.sv``, sky130_fd_sc_hd__dlclkp_1 in the netlist) that
passes only the edges on which the group may change: the cycle counter, the four decisions, the code
and estimate, the DAC levels, the idle counter of the 20 kS/s gaps, and the switch phases, whose gate
opens where the next phases differ from the held ones. Only the lp and en synchronisers, the mode and
warm-up state and code_valid take every edge. The flow builds the clock tree from clkbuf_2 cells with
no dummy loads and no delay buffers.

The self-checking logic bench (``tests/tb_logic.sv``) feeds the sequencer the model's decisions for 67
inputs, 64 of them drawn with a fixed seed, and checks every code, estimate and overrange flag and every
switch output against the cycle schedule, cycle by cycle, including the fast CMFB refresh after a
clamped code and that no make and break of one node share an edge.
The reset test (``tests/tb_reset.sv``) asserts rst_n at the start, at cycles 60 and 85 and between
conversions, and fails on any unknown output bit at any clock edge. Both pass in the CI run.

Curves
------

The curves are made by ``scripts/datasheet_plots.py`` from the CI run of commit 34d0b19, whose
figures for settling, loop gain, thresholds and DC error are the same in the CI run of commit 80754f2,
and by ``scripts/model_plots.py`` from the CI run of commit 80754f2.

.. figure:: img/settle.png

   Residue amplifier output and its error to the final value after a 1 V differential step, extracted
   core, at the three corners. The dashed line is 0.05 % of the step; the dotted line is the sampling
   edge, 500 ns after the start.

.. figure:: img/loop_gain.png

   Differential loop gain in the amplify phase, amplifier schematic with the extracted array.

.. figure:: img/thresholds.png

   Threshold errors of the seven comparators over the 30 mismatch samples, slow corner, schematic.

.. figure:: img/dc_error.png

   DC error of the 16 inputs after the zero code is subtracted, extracted core, at the three corners.

.. figure:: img/model_spectrum.png

   Model spectrum of the 0.98 V sine, typical corner's parameters, noise on.

.. figure:: img/model_inl_dnl.png

   Model INL and DNL over every code, typical corner's parameters, noise off.

.. figure:: img/core.png

   The drawn core: biera_caparray (169.9 × 93.0 µm) and biera_ota (220.9 × 171.7 µm).

Limitations and open items
--------------------------

A multiplexed front end may switch channels 5 ns after the sampling edge (see Timing).

The stability and noise block runs use the amplifier's schematic core, because they break its
common-mode loop between the core and the CMFB, which the flat extraction does not allow. The drawn
amplifier's own open-loop gain is held by the core row on its extraction, which agrees with the
schematic within 0.1 dB at the typical corner (84.4 dB against 84.5 dB).

The amplifier noise is an estimate from .noise of the amplify-phase network integrated from 1 Hz to
1 GHz, because ngspice has no periodic noise analysis and its devices are silent in transient. The
transistor runs are noiseless, so the agreement of model and transistors is taken with the model's
noise off. The model's noise holds kT/C of every sample and that estimate, and leaves out the
following, each small beside the 85 µV rms of kT/C on Cs at 27 °C (estimates by hand, not runs):

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Source
     - Why it is small
   * - comparator noise
     - Decisions 1 to 3 are corrected by the redundancy as long as noise and offset stay within the
       30 mV threshold budget. Noise at decision 4 reaches the input divided by the three stage gains
       (about 184), so 1 mV rms at the comparator would add 5 µV rms.
   * - ladder noise
     - Each comparator's tap is filtered on its own 0.5 pF, whose kT/C of 91 µV rms moves its
       threshold by that much. That is well inside the threshold budget at decisions 1 to 3, and
       0.5 µV rms at the input at decision 4.
   * - reference noise
     - The 50 Ω of each reference pin gives 0.9 nV/√Hz, about 3 µV rms over the amplifier's
       closed-loop noise bandwidth of about 9 MHz. Noise of the host's own references reaches the
       residue through the DAC level, at most 7/8 of the span, and is the host's to keep below the
       kT/C noise.
   * - clock jitter
     - An input of 0.98 V peak at 100 kHz slews at 0.62 V/µs, so 10 ps rms of jitter on the sampling
       edge gives 6.2 µV rms. Up to 30 ps rms adds less than 5 % to the power of the kT/C noise. The
       clock is the host's.

Only the typical, slow and fast corners are judged in CI. The short benches were run once, on the
schematic, at six crossings of process, supply, temperature and passives (``make crossings``, design
notes, Corner crossings), and every row held. At ff, 1.98 V, 85 °C with high resistors and capacitors
the settle bench's output common mode ends 74 mV below vcm, which comes from that bench's warm-up at the
crossing's low bias and not from the amplifier. At the fast corner with mismatch (``make review``, 10
samples, schematic amplifier, drawn array) the DC error stayed within 0.60 to 1.16 LSB, and the output
common mode at the sub-ADC's sampling instants reached 27.5 mV from vcm. The common-mode amplifier's
mirror mismatch gives a standard deviation of about 7 mV there (design notes, Output common mode spread
by mismatch). The thresholds through the amplifier path are judged at output common modes of 0.70 and
0.85 V, which take in both cases.

At 20 kS/s the CMFB gate goes below ground for a moment at every wake, as in an overrange, because the
outputs swing while the bias returns, and the woken track's refresh restores the charge (design notes,
CMFB charge lost at every wake). A clamped code followed by a gap was checked in the logic alone, not
in a converter run. The analog part's power with en low at the slow and fast corners, 1.6 µW and
3.04 µW, lies above the 1 µW that the typical corner is held to. With the sequencer counted the
converter fails the power rows at 20 kS/s and with en low, because the sequencer's clock keeps running
(see Power).

CI does not meet its own budget of 180 core-minutes (255.4 to 357.8 in the runs of commits 19b98d3 to
e229cd9, see the README, Run time), two of those runs passed the 45-minute limit, and the converter
runs at 20 kS/s take more than their target of 25 minutes on one thread (31.5 to 46.1 min). The item
stands in ``signoff/pending``.

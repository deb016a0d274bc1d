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
once after the last. A conversion takes 100 cycles of the 20 MHz clock.

## Blocks

| Cell | File | Contents |
|---|---|---|
| biera_ota | spice/biera_ota.spice | two-stage fully differential Miller amplifier, cascoded PMOS input pair, switched-capacitor CMFB |
| biera_bias | spice/biera_bias.spice | constant-gm bias on res_high_po with start-up |
| biera_caparray | spice/biera_caparray.spice | 4 × 67 cap_mim_m3_1 units of 3 × 3 µm, each its own instance, with dummies |
| biera_tgate | spice/biera_tgate.spice | lvt transmission gate |
| biera_comparator | spice/biera_comparator.spice | StrongARM latch with NAND SR latch and switched-capacitor input |
| biera_ladder | spice/biera_ladder.spice | res_high_po threshold ladder with decoupled taps |
| biera_mdac | spice/biera_mdac.spice | arrays, switches, standard-cell drivers, amplifier |
| biera_subadc | spice/biera_subadc.spice | input multiplexer, ladder, seven comparators, drivers |
| biera_analog | spice/biera_analog.spice | analog top |
| biera_ctrl | rtl/biera_ctrl.sv | sequencer and code rebuild |

## Results

Every figure below comes from one whole run of `.ci/run` in a clean clone, which runs
`signoff run signoff/biera.toml`. All are schematic figures with estimated wire loads, because no block
is drawn yet and nothing is extracted.
Corners: typical tt 1.8 V 27 °C; slow ss 1.62 V 0 °C with high resistors and capacitors; fast ff
1.98 V 85 °C with low resistors and capacitors. Rows with samples take the worst of 30 fixed-seed
mismatch draws.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Settling to 0.05 % of a 1 V step | ≤ 400 ns (extracted) | 155 ns | 214 ns | 120 ns | met on the schematic; extracted run waits for the layout |
| Differential phase margin | ≥ 60° | 74.2° | 74.3° | 75.5° | met |
| Common-mode phase margin | ≥ 45° | 67.1° | 68.3° | 65.5° | met |
| Bias start-up | ≤ 10 µs | 1.29 µs | 1.41 µs | 1.18 µs | met |
| Residue gain, worse of arrays A and B | 5.70 ± 0.5 % | | 5.6949 (−0.09 %), 30 samples | | met, and the 0.25 % stretch row too |
| Residue amplifier output offset (project row) | ±30 mV | | −19.3 mV worst, 30 samples | | met |
| Sub-ADC threshold error | ≤ 30 mV | | 9.5 mV, 30 samples | | met |
| Threshold error at input common mode 0.75 and 0.85 V (project row) | ≤ 30 mV | | 3.5 mV, nominal | | met |
| Threshold error at amplifier output common mode 0.80 ± 0.01 V (project row) | ≤ 30 mV | | 3.5 mV, nominal | | met |
| DC error of 16 inputs over ±0.95 V after the zero code | ≤ 2 LSB | 0.84 LSB | 0.69 LSB | 1.40 LSB | met |
| Offset, code at zero input less 512 | reported | 0 LSB | 0 LSB | 0 LSB | reported |
| Power, supply and references | ≤ 500 µW at typical | 267 µW | (200 µW) | (398 µW) | met |
| Model ENOB, model agreement | ≥ 9.0 bits, ≤ 1 LSB | | | | open: the model is not built |
| Logic bench, reset test, routed slack and violations | 0, 0, ≥ 0 ns, 0 | | | | open: not built |

Power is the supply's plus what each bench reference delivers, averaged over every judged conversion;
a reference that sinks current is not credited. Power at the slow and fast corners is printed for
information; the row is set at typical. The logic
runs under d_cosim and draws nothing in ngspice, so its power is not included. The planted fault (the
Miller capacitors drawn 4 × 4 µm) fails the differential stability row, as it must. Open items and their
reasons are listed in `signoff/pending`, which CI prints.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`.
Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list, `signoff/pending`, with its reason.

| Command | Does |
|---|---|
| `make` | builds the sequencer for d_cosim and converts the 16 DC inputs and zero at the typical corner, printing the codes |
| `make test` | runs the unit tests, then `signoff run signoff/biera.toml` whole, then prints `signoff/pending` |
| `signoff sim signoff/biera.toml BENCH --corner typical` | one bench at one corner while designing |

CI runs `.ci/run`, which installs its packages, builds from source and runs `make test`. One whole run
of `.ci/run` in a clean clone on an 8-core machine, with nothing else running, took 2366 s (39 min).
The three converter runs are the long pole, at about 39 minutes each. The benches with 30 samples add
about 75 core-minutes.

## Documents

- `doc/design_review.rst`: the findings of the design review, their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met during the work, with cause and fix.

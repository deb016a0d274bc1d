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

RESULTS_TABLE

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

CI runs `.ci/run`, which installs its packages, builds from source and runs `make test`.

## Documents

- `doc/design_review.rst`: the findings of the design review, their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met during the work, with cause and fix.

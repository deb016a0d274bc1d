Design notes
============

Design failures met while the first circuit was built, each with its cause and its fix. Figures are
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

False operating point in the stability bench
   The bench's DC source for the CMFB node could drive it above vdd and turn on the PMOS of an open
   CMFB switch. The source is now clamped inside the rails.

Sub-ADC
-------

Hysteresis from the SR latch
   The NAND latch's input capacitance depends on its held state, so the StrongARM favoured its
   previous decision by about 8 mV at comparator 3. Two inverters now sit between each StrongARM
   output and the latch.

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
   into three ports of 26 bits.

First conversion after reset is wrong
   At zero input the first conversion after reset gave codes 452 and 571 in two runs, the second gave
   512. The settle bench shows the SC-CMFB converging from power-up by about half its error each
   refresh, and its refresh capacitors are charged only in the amplify windows, which makes the
   first conversion the likely victim. The sequencer no longer flags the first code after reset as
   valid, and the convert bench runs that conversion as a warm-up.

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

Corner crossings
----------------

Each block's short bench was run once outside CI at the crossings of process and supply that the
specification's ranges allow, on the schematic, with ``signoff sim ... --at vdd=1.62,1.98``. Every
figure held its row, so no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Fast process, 1.62 V, 85 °C
     - Slow process, 1.98 V, 0 °C
   * - stability (differential, common-mode phase margin)
     - 75.6°, 65.8°
     - 74.5°, 67.5°
   * - settle
     - 170 ns
     - not run
   * - startup
     - 1.33 µs
     - 1.23 µs
   * - gain (worse of arrays A and B)
     - 5.6960
     - 5.6998
   * - thresholds (nominal)
     - 2.5 mV
     - 3.5 mV

The crossing of passives against transistors (typical transistors with high or low resistors and
capacitors) was not run.

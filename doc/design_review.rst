Arrevo design review
====================

The plan was reviewed before any design work by reading it against the
specification and recomputing its budgets from the kit's model files. One
operating point was simulated, to confirm the first finding. A second reading
of the plan added two cases (the last two rows). Each failing case below was
fixed in the plan before the circuits were drawn, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss, -40 C, 1.62 V: a pfet_01v8 of W/L 8/4 at 12 uA needs VSG = 1.52 V, so a PMOS cascode gate would sit below VSS
     - serious
     - Every signal-path PMOS device is pfet_01v8_lvt. The bias block keeps pfet_01v8 and nfet_01v8, sized wide.
     - every row at slow_cold; the least drain-source margin printed by the ac testbench (headroom_mv)
   * - slow_cold process at 85 C: the cutoff falls to 0.341 MHz, because the ADC's 1 pF sits on section 2 only and the resistors' substrate capacitance is not counted
     - serious
     - An equal 1 pF MIM balances section 1's outputs. The loaded filter is centred at 0.468 MHz with every load counted.
     - row cutoff at -40, 27 and 85 C at every corner
   * - tt and slow_cold: tails of L = 2 to 4 um add 138 to 263 uV of flicker noise, for totals of 189 to 293 uV against 200 uV
     - serious
     - Tails have L of 8 um or more and PMOS loads 4 um or more. The budget is NEF of about 7 plus flicker, with a 160 uV target.
     - row noise at every corner
   * - any corner: with bodies at VSS, Gm = 1/(n R + 2/gm) with n of about 1.23, so an 80 kOhm degeneration gives 9.5 uS and 0.385 MHz
     - serious
     - The degeneration is sized for n R + 2/gm = 1/Gm.
     - row cutoff
   * - 200 kHz ripple with 5% load mismatch: two load pairs per node and both sections give 181 uVpp at the output (40.9 dB)
     - moderate
     - The ripple budget counts every load pair, CMFB-driven device and bias feed, allows 25 nApp per load, and asks every PMOS gate line to track VDD within 1.9%.
     - row ripple_rejection, 10 mismatch samples at each corner and both ripple frequencies
   * - fast_hot with en low: a clamped iref pin sinks the full 5 uA, 50 times the power-down limit, and an open pin drives an ideal source to a rail
     - serious
     - A series switch opens the iref path in power-down. Testbenches model the reference as a kit pfet mirror with real compliance.
     - row powerdown_current
   * - wake falls and the clock stops within two edges: the sequencer stays active and the filter draws about 180 uA through sleep
     - serious
     - A low wake clears the sequencer asynchronously. Only the rising wake is synchronised.
     - the sequencer's Icarus test (clock stopped one cycle after wake falls)
   * - fast_hot, 1.98 V rail, d_cosim bridges high at a fixed 1.8 V: the kit inverters that drive en and pre are left partly on. The plan estimated 140 to 270 nA for each inverter, and a run of the sequencer with six kit inverters at fast_hot gave 5.8 nA for all six, against 0.35 nA with the bridges at vdd
     - moderate
     - The bridges switch between 0 and the corner's vdd.
     - row powerdown_current, with the sequencer asleep
   * - ff, 85 C: the sequencer's flip-flops and gates leak about 70 nA, which d_cosim shows as zero
     - moderate
     - Power-down current is the current of the macro's vdd pin. The sequencer's leakage is reported apart, from the flow's fast library.
     - datasheet, from the flow run (not built yet)
   * - wake testbench with no differential input and no mismatch: the output stays at 0 mV by symmetry, so row wake_differential passes for any settling time (at the slowest cutoff, 24 settling cycles would leave about 6 mV of error and still read 0 mV)
     - serious
     - The wake testbench holds a static 100 mV differential input from before wake to the end, and measures the error at ready against the settled value.
     - rows wake_time, wake_common_mode, wake_differential
   * - model ripple path: an ordinary block simulation has matched devices, so a model fed from it would show almost perfect ripple rejection while the transistor samples give about 46 dB
     - serious
     - The model takes its supply-to-differential transfer from the fixed-seed mismatch samples at each corner, from 10 kHz to 10 MHz, and is checked against the transistor ripple testbench at 200 kHz and 2.8 MHz.
     - the model and its agreement rows (not built yet, listed in the pending list)

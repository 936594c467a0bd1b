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

Review of the first circuit
---------------------------

The first circuit, with every block as schematic transistors and the
sequencer in d_cosim, met every row at the three sign-off corners. It was then
read device by device and run at the crossings of the specification's ranges,
and the revised plan was read once more. The cases below came out of that
work. Findings 14 to 16 concern parts that are not built yet, and their fixes
are carried into those parts.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - every corner: the sections' ibn lines start about 1.6 us after bias_en and pcas settles after 3.3 us, but precharge is released at 2 us. The output common mode runs up to 1.4 to 1.6 V and the differential error at ready is 1.79 mV at ss, 1.62 V, 85 C
     - serious
     - Each gate line that the bias block drives (ngate, pgate, ibn1, ibn2, ibp1, ibp2) has a start-up kicker that a detector of the line's own type turns off about 0.1 V short of the final value. Every line is up 1.0 to 1.3 us after bias_en, and precharge is still released 16 cycles after it.
     - rows wake_time, wake_common_mode and wake_differential at -40, 27 and 85 C at every corner; rows wake_excursion and wake_bias_settled of the crossings configuration
   * - fs, 1.62 V, 85 C: the transconductors' cascodes are 34 mV inside triode and the CMFB amplifier's cascodes and the cascode replica about 100 mV, because one 1/5 diode at 3 uA sets pcas about 100 mV too low
     - serious
     - Every cascode runs at 0.25 uA/um, and pcas comes from four load units at 2.25 times the loads' current density, so it follows the loads over process and temperature.
     - row headroom of the crossings configuration (at least 40 mV on every saturated device of both sections)
   * - ff, 1.62 V, 85 C: the ac testbench's headroom figure reads +3 mV while the CMFB amplifier's cascodes are at -19 mV
     - moderate
     - The headroom testbench reads one unit of every group of saturated devices in all four transconductors, both CMFB amplifiers and the replicas.
     - row headroom of the crossings configuration
   * - any corner once the section is extracted: the ac testbench's ``@m...[vds]`` probes name devices that the extraction has renumbered, so every cutoff run fails
     - serious
     - The ac testbench reads nets only. Device margins are read on the schematic, in the crossings configuration, which lists no layout.
     - row cutoff on the extracted section; row headroom of the crossings configuration
   * - every corner: the model row has no mismatch samples, so a model fed from a plain block simulation sees a symmetric filter and no ripple path
     - serious
     - The model's bench takes the supply-to-differential transfer from its own decks with the fixed seeds 1 to 10 of the ripple row, fits the model's ripple path to the seed with the largest transfer at 200 kHz, and compares the model with that seed's transient at 200 kHz and 2.8 MHz.
     - row model_cutoff_agreement (the model bench prints ripple_error_db_200k and ripple_error_db_2m8 beside it); ``make model-sweep``
   * - a dropped degeneration segment in the section's schematic moves no simulated figure once the section is extracted, and a bias current slip moves Gm little
     - moderate
     - Circuit faults are planted in blocks that stay schematic and are large enough to cross a row: a power-down clamp of the bias block joined to the wrong gate line, and section 1's balance MIMs left out of the top level. Slips in the section are layout faults, caught by LVS.
     - planted faults fault_circuit (row powerdown_current), fault_circuit_model (row model_cutoff_agreement) and fault_layout (LVS of the section configuration)
   * - ff, 85 C, sequencer asleep: the hold corner's library ff_n40C_1v95 gives about 0.1 nA of leakage against about 70 nA at 85 C
     - moderate
     - The flow script reads the routed sequencer's leakage with ff_100C_1v95 loaded alone and states it at 100 C. It gives 729 nW (374 nA at 1.95 V), five times the estimate, while ff_n40C_1v95 gives 0.47 nW on the same netlist.
     - the flow bench's leakage_nw and leakage_na; the datasheet
   * - ss or fs, 1.62 V, 85 C with the SFDR tone: the signal swing near f0 and the ripple trough eat the cascodes' 50 mV of margin
     - moderate
     - The loads' and cascodes' saturation voltages now leave at least 40 mV on each device in the operating point at every crossing (62 mV worst, at fs, 1.62 V, 85 C).
     - rows headroom and sfdr of the crossings configuration
   * - ss, 1.62 V, 85 C (slowest cutoff): 40 cycles after release leave 0.76 mV of ideal settling error on a 100 mV step, and the wake rows ran only at -40 C
     - moderate
     - The wake rows run at -40, 27 and 85 C at every corner, and ready comes 44 cycles after release, 62 cycles (7.75 us) after wake.
     - rows wake_time, wake_common_mode and wake_differential; row sequencer_bench (the sequencer's bench around the model at 0.35 MHz and Q = 1, which catches a ready count cut from 44 to 40)

Review of the drawn filter
--------------------------

The filter with its section drawn, the model, the sequencer's flow and the
datasheet were read, and a clean clone's CI was run. The extracted filter was
also run at eight crossings of the specification's ranges, with mismatch on
ripple and SFDR, and its operating points in power-down were read node by
node.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - fs, 85 C, in power-down: the vdd pin draws 62 nA at 1.62 V and at 1.98 V, against 18.5 nA at ff. The PMOS loads and cascodes (gates at vdd) leak about 7.7 nA into each output node, and the precharge gates carry it to vcm. The stretch figure of 20 nA holds only at ff
     - moderate
     - Precharge is low in sleep and rises with wake, so the nodes float up with no path to vcm, and the precharge switches no longer leak there: standard-Vt PMOS devices, and lvt NMOS devices whose gate then sits 0.9 V below vcm. Every process draws under 2 nA at 85 C on the crossings schematic.
     - rows powerdown_current and powerdown_current_target (30 nA) of the crossings configuration, at 85 C for ff, fs, sf, ss and tt at both supply ends
   * - fast_hot, 200 kHz: the model reads 77.1 dB of ripple rejection against 74.1 dB from the transistors' transient on the same seed (slow_cold 1.1 dB, tt 2.0 dB optimistic), so a chip simulation on the model under-counts the ripple
     - moderate
     - The ripple path is fitted on or above the envelope of the ten seeds' supply transfers and raised where the model's sawtooth estimate comes near the worst seed's, so the model reads less rejection than the transistors' worst seed at 200 kHz and 2.8 MHz, at every corner in both modes.
     - rows model_ripple_optimism of the arrevo configuration and wide_model_ripple_optimism of the wide configuration

Plan for the whole macro and the bandwidth modes
------------------------------------------------

The plan then gained the whole macro drawn (bias block, top level, LEF
abstract) and a 2 Mb/s bandwidth mode with its mode changes. It was read
against the specification, the netlists and the measured figures, by reading
and arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - the doubled window allows a node-capacitance ratio of 1.935 to 2.114 between the modes (0.70/0.3617 and 1.30/0.6150), but the six 1.63 pF units of a node give 1.79 with three switched (0.65 MHz at slow_cold, 85 C) and 2.38 with four (1.46 MHz at fast_hot, -40 C), and the floating plates stay on the node
     - serious
     - Each node is a bank of 10 fixed units (15.19 um) and 12 switched units (15.39 um), each part common-centroid between p and n, with the switched part sized on the extracted macro as C_node / 2 + C_plate. Each floating plate carries 191 fF of its own. A reset switch on each plate holds it at vss under precharge.
     - rows wide_cutoff (at -40, 27 and 85 C at every corner) and wide_cutoff_crossings (at the five crossings) of the wide configuration, on the extracted macro
   * - wake high, ready at 7.75 us, clock gated off, then wide rises: bw stays 0 and ready stays 1, so a 2 Mb/s packet meets the 1 Mb/s filter with ready asserted
     - serious
     - Ready drops at once, without a clock, whenever wide differs from the applied bw. The clock must run from any change of wide until ready.
     - the sequencer benches' case that stops the clock after ready and changes wide, in row sequencer_bench
   * - the bias clamp and balance MIM faults patch only netlists, so once the bias block and the top level have their layout keys every bench simulates the extracted blocks and the rows pass under the faults
     - serious
     - A circuit slip in a drawn block is one patch to both its netlist and its layout script, LVS-clean, so that the extracted figure moves.
     - planted faults fault_circuit and fault_circuit_model of the arrevo configuration
   * - wide changes one cycle before ready: two synchroniser edges and a fresh 16 + 44 count put ready 123 edges (15.4 us) after wake
     - moderate
     - The wake time holds with wide steady from the rising wake until ready. A change restarts the count, and ready comes at most 62 cycles after it, which the datasheet states.
     - the sequencer benches' cases of a change during precharge and during settling, and rows wide_mode_time and wide_mode_precharge_lead of the wide configuration
   * - the bias block's five ideal wire capacitors make its LVS fail once it is drawn, and a top level left schematic without its loads would run with no routing estimate
     - moderate
     - Each drawn block loses its wire loads, and extraction gives the wiring.
     - LVS in the bias and macro configurations
   * - slow_cold: one 28.5 um unit as the balance MIM is 1.63 pF, which lifts section 1's node from 12.30 to 13.0 pF, drops Q from 0.912 to 0.887 and the cutoff to 0.346 MHz
     - moderate
     - The balance stays at 1 pF, a 22.3 um square, drawn so in the top level.
     - row cutoff on the extracted macro
   * - bw = 1: each switched plate (about 2,860 um2 a node) passes nearly all of its coupling into its node, and with about 44 kOhm of gain at 200 kHz, 0.6 fF of p/n difference in coupling to a line that follows vdd costs the 90 dB symmetry target
     - moderate
     - The switched units sit over field. Their plate buses run the same span under the bank with vss on both sides, and cswp and cswn match to 0.03 fF in every coupling. No unit goes over devices.
     - the macro configuration's ripple row at bw = 0 and 1
   * - bw = 1: the CMFB loop crosses over at about 1.4 MHz instead of 0.76 MHz, with its second pole near 3 MHz on the cmfb line, so the margin falls from 72.7 to about 57 to 61 degrees
     - moderate
     - The stability row runs in both modes. At bw = 1 the margin is 56.8 degrees at fast_hot, under the 60 degree target, and the second pole has not been moved yet (signoff/pending).
     - rows wide_cmfb_phase_margin and wide_cmfb_phase_margin_target of the wide configuration, and cmfb_phase_margin_wide of the crossings configuration

Review of the drawn macro
-------------------------

The whole drawn macro was read and a clean clone's CI was run. The extracted
macro was also run against cases that no configuration holds: the crossings
with mismatch, a ripple sweep, jittered converter ripple, SFDR against ripple
amplitude, a rail step, the output offset over 20 seeds, linearity against
amplitude, and a SAR ADC's sampling capacitor on the outputs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - a SAR ADC leaves its 1 pF sampling capacitor near its own common mode after each conversion, so each output carries 1/(fs Cs) to the common mode beside a Gm of about 12.7 uS. With section 2 on the pins, the sampled gain of a 400 kHz tone at tt fell 0.5, 1.1, 2.1 and 3.9 dB below the static load's at 2, 4, 8 and 16 MS/s, and the cutoff at slow_cold and 85 C fell to 0.298 MHz at 8 MS/s
     - serious
     - The output buffer arrevo_buffer sits between section 2 and the pins, and section 1's balance MIM follows section 2's new load.
     - rows sar_droop and sar_droop_hot of the arrevo configuration, on the whole extracted macro at 16 MS/s
   * - tt, 20 fixed seeds: 4.7 mV rms and 10.9 mV worst differential output offset on the whole macro, against 3.3 mV rms with only the section extracted. A tail mismatch is a differential current, and nothing states the offset
     - moderate
     - The datasheet states the offset over 20 seeds, buffer included, in both modes.
     - `make offset`, whose table the datasheet cites
   * - the macro is 0.345 mm2 against 0.30 mm2, and most of each section is routing channels between device rows
     - moderate
     - The section was redrawn with the bandwidth bank in a shorter middle tier, 314.3 x 387.5 um (0.122 mm2), and the macro is 656.7 x 506.4 um (0.333 mm2). The 0.10 mm2 section needs a new floorplan of its lower rows, which is not done (signoff/pending).
     - the macro's size in the README
   * - fast_hot, 85 C, with fixed-seed mismatch, woken by the sequencer: some samples put the pins' common mode at ready more than 10 mV from vcm, statically
     - serious
     - Not fixed. The datasheet states it.
     - signoff/pending only; the wake rows run without mismatch

Plan for the output buffer
--------------------------

The plan then gained the output buffer. It was read against the
specification, the netlists and the measured figures, by reading and
arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - fast_hot, 1.98 V, -40 C, at ready: section 2's CMFB already uses 2.5 mV (3.6 mV at the crossings) of the specification's 10 mV, and an NMOS-input follower with its mirror diode at 0.55 V against 1.08 V on the output side adds about 4 mV of offset of the same sign on both sides. The plan had allowed the buffer 20 mV
     - serious
     - The buffer's own common-mode error is held to 4 mV by equal drain voltages: its input and mirror devices are stacked pairs, so the lower devices see nearly the same drain voltage on both branches. The specification's wake rows are taken at the buffered pins.
     - rows wake_common_mode of the arrevo and crossings configurations, at the pins
   * - 16 MS/s, conversion phase: the buffer drives only its own node and route, about 0.2 pF, so a follower with 60 degrees into 1.2 pF keeps about 28 degrees and rings
     - moderate
     - The buffer's stability row runs with 1 pF and with the pin's wiring alone, and each output carries a 0.25 pF MIM of its own.
     - row buffer_phase_margin of the buffer and crossings configurations
   * - once the balance MIM matches only the buffer's gates and wiring, about 0.1 pF on an 11 pF node, leaving it out moves the cutoff by about 0.6% and the model's agreement stays under 1%
     - moderate
     - The model's circuit slip is now the balance left at its old 1 pF size, in the netlist and the layout script. The model bench states the balance as designed, so it does not see the slip.
     - fault fault_circuit_model on row model_cutoff_agreement

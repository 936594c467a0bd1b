# Arrevo design notes

Each entry is a failure met while building Arrevo, with its cause and the fix.

## Testbenches

**A deck with both dot analyses and a control block ran twice.** In batch mode ngspice ran the control block and then the dot analyses again, and the second run's parameter measures failed. Every testbench now runs its analyses and measures from the control block only.

**Measures on `v(outp,outn)` failed in the control block.** That form is only known to dot commands. The testbenches build the differential signal with `let` first and measure the vector.

**CI took 39.0 minutes and 251 core-minutes, over its 30 minutes and 150 core-minutes.** Three things cost most of it. The benches' 8 MHz clock ran through every transient, and each of its 1 ns edges cost about 50 timepoints although nothing but the co-simulated sequencer sees it: the power-down bench took 8206 timepoints in 20 us with the clock and 1058 without it. The clock now runs for a set number of cycles (past ready) and then rests low, as a gated chip clock does. The ripple bench ran 10 us after 10 us of settling at steps of at most 5 ns. It now measures two ripple periods after 5 us, at steps of at most 20 ns or a fiftieth of a period, which read the same rejection within 0.1 dB on every seed at tt and slow_cold, lower where they differ (830 timepoints against 4094 at 200 kHz). A shorter settling time in the SFDR bench read up to 0.45 dB more SFDR, so it stays at 10 us, but its steps went from 10 to 20 ns, which read the same SFDR within 0.004 dB. A clean clone's CI at bd8e9bd took 24.0 minutes and 136 core-minutes, with every row's worst figure within 0.03 dB of before.

**The bench clock's 20 fF node doubled the timepoints of every clocked transient.** With the clock's 1 kOhm source it made a 20 ps time constant at each 1 ns edge, and a power-down run with 160 clock periods took 8349 timepoints with it and 4553 without it. Nothing but the co-simulated sequencer reads that node, so it has no capacitor now, and the wake figures are the same within 0.2 ns.

**A bw change one cycle early moved no figure of the mode change.** bw switching at the same edge as precharge leaves the plates and nodes to the precharge, which resets them within the 16 cycles, so the time, the errors at ready and the excursion read the same as without the slip. The mode testbench therefore also measures precharge's lead over bw at the macro's pins (about 120 ns against -3 ns under the slip), and a row holds it to half a clock period.

**The supply sawtooth was a step.** `pulse()` with a zero pulse width and rise plus fall equal to the period held the top through the fall time and dropped 20 mV at the period boundary. The fall became `0.02/ripple_hz - 1p` with a 1 ps pulse width, which gives the intended 2% linear reset. That 1 ps corner later showed up as a cost: after each breakpoint ngspice restarts at a tenth of the gap to the next one, so every period began with a 0.1 ps step. A repeating PWL (`r=0`) draws the same sawtooth within 3 uV with two corners a period, and an SFDR run with 2.8 MHz ripple read the same SFDR in 3645 timepoints instead of 6025.

## Sequencer

**Icarus flagged known outputs as unknown.** `$isunknown` on a concatenation returned 1 for known bits in Icarus 13. The testbench uses the reduction-XOR test `(^{...}) === 1'bx` instead.

**A reset with wake low from time zero left the outputs unknown.** Every flip-flop clears on the falling edge of clear_n (rst_n and wake), and clear_n was a continuous assignment. A testbench that declares wake low (`logic wake = 1'b0;`) holds clear_n low from time zero with no edge, and a later pulse on rst_n can't make it fall again, so the flip-flops kept their X. bias_en was unknown in reset, and with the clock gated until the first wake, precharge, ready and bw stayed unknown and ready never rose. The kit's flip-flops clear on the level, so the gate netlist was not affected. clear_n is now driven by always_comb, which runs once at time zero after every always block is waiting, so the flip-flops see it fall from X. A second testbench starts eight sequencers with their inputs set in their declarations, held low from time zero, left unknown until the reset, or set by an initial block, with the clock gated or running, and counts every output that is unknown from 1 ns after the reset. Under the old assignment it counts 21 unknown outputs and 30 failed checks, and that assignment is now a planted fault, which the reset row caught with 21 in the CI run at 042f8fd.

**bias_en never rose in the first co-simulation.** d_cosim maps the first port of a bracket to the vector's MSB, and the ports were listed clock first. They are now listed in the wrapper's concatenation order, wake first.

## Bias block

**Output currents rang in the scratch testbench.** With trapezoidal integration the currents through the series ammeters alternated by about 0.5 uA between samples. The scratch testbench was switched to Gear integration.

**Ripple reached 2.3% of the output current at 2.8 MHz.** Displacement current through the output drains flowed during the sawtooth's 7 ns reset. The PMOS top devices were shortened to 20/1, which halves their drain area on the nwell, and both gate-line decaps were enlarged to 20 x 20 um. In the bias block's own scratch testbench (schematic) that brought it to 1.6% raw and 0.4% after a decoupled load diode, at the cost of about 0.2 us of start-up.

## Integrator section

**The first operating point failed with a singular matrix.** The section's ibn and ibp ports were not joined to its bias diodes, so the bias currents drove open nodes. The ports are now the NMOS and PMOS gate lines themselves.

**The common mode latched, with section 1's outputs at 0.12 V and section 2's at 1.64 V.** The CMFB amplifier's reference-side drains sat on a node that reached nothing. They now drive the cmfb line.

**The output common mode was 9 to 24 mV off at slow_cold.** Mirrors of unequal width picked up the kit's width-dependent threshold term at the ss and ff corners, and a CMFB that drives only a quarter of each load has just 55 to 65 uS of loop gain per node to correct it. Every mirror is now built from identical 1 uA unit devices, and the bias diodes carry replicas of the pair and cascode, so the error fell under 0.7 mV at all three corners in operating-point runs of two sections with ideal bias currents.

**The precharge inverter leaked 57 nA at fast_hot in sleep.** Its pfet, off with the full rail across it, leaked at L = 0.15 um. Both inverter devices now have L = 1 um.

## Noise testbench

**The largest noise contributors were not visible.** ngspice keeps per-device noise only when the noise command is given a summary count, and it names resistor parts with `_` and transistor parts with `.`. The testbench now asks for the summary and writes the integrated parts to a file, and `tools/noise_parts.py` groups them by device and prints the five largest groups.

## Start-up and headroom

**Precharge was released before the bias had started.** The 5 uA reference charged about 16 pF of NMOS gate line in the bias block, then the PMOS line, then about 10 pF of tail gates in each section, so the sections' ibn lines started about 1.6 us after bias_en and pcas settled after 3.3 us. Precharge came off at 2 us and the output common mode ran up to 1.4 to 1.6 V. Every gate line that the bias block drives (ngate, pgate, ibn1, ibn2, ibp1, ibp2) now has a start-up kicker. A detector device of the line's own type, fed by a small pull-up or pull-down current, turns the kicker off once the line is within about 0.1 V of its final value, and the reference current settles the rest. In the wake testbench every bias line is now within 0.7% of its final value when precharge is released, and the output common mode moves by less than 5 mV after release, at the crossings and at the three sign-off corners.

**The PMOS bias line dips while pcas is still rising.** The sections' PMOS diode is cascoded by a replica on pcas, so it cannot conduct until pcas is up, and the ibp line falls to about 0.58 V (ss, 1.62 V, 85 C) for a few hundred ns. It recovers about 1 us after bias_en, well before the release at 2 us. We left it this way because the release only has to wait for the settled lines.

**Cascodes sat in triode at low supply and high temperature.** At fs, 1.62 V and 85 C the transconductors' cascodes were 34 mV inside triode and the CMFB amplifier's cascodes and the PMOS replica about 100 mV, while the loads kept 120 to 175 mV. The pcas diode (1/5, 3 uA) ran in strong inversion and did not follow the loads, and the cascodes ran at 1 uA/um with a VDSAT of 0.22 to 0.26 V. The cascoded diode branches are the tight ones, because their diode's own VSG must hold both saturation voltages, and an lvt load unit leaves only 0.28 V of VSG above its VDSAT at that corner. Every cascode now runs at 0.25 uA/um (VDSAT about 0.13 V at 85 C) and pcas comes from four load units at 2.25 times the loads' current density. The least margin over all saturated devices of both sections is now 62 mV (fs, 1.62 V, 85 C), and the loads and cascodes share what is left.

## Testbench scripting

**A nested foreach in the headroom testbench probed devices that did not exist.** In an ngspice control block `$part.$device` expanded the first variable to nothing. The testbench writes `{$part}.{$device}` instead.

## Drawn section

**Extraction added about 400 fF to each output node through the MIM top plates.** The first MIM unit covered its whole top plate with met4 over a via3 array, and Magic counted that met4 against the met3 bottom plate as wiring capacitance, although the capm between them shields it. Each unit now has its top plate contacted along one met4 strip through its middle, which brought outp and outn from 544 fF to 137 fF to vss.

**The cutoff fell about 4% once the section was extracted.** The extracted wiring and the wider cascodes of the headroom repair loaded the integrating nodes. The MIM units went from 29 to 28.5 um a side, which puts the filter's cutoff at 0.362 to 0.615 MHz over corners and temperatures (3.3% and 5.4% inside the specification's window) and the section's own -3 dB point at 0.297 to 0.496 MHz (7.8% and 3.0% inside its window). The two rows cannot both be centred, because the section's window assumes Q = 1 and the loaded filter has about 0.9 dB of peaking (Q near 0.93), so its cutoff is about 1.22 f0 rather than 1.272 f0. The MIM size balances the two tightest ends, the filter's slow end and the section's fast end.

**Ripple rejection fell from 190 dB to 61 dB without mismatch on the extracted section.** The first wiring ran rail buses beside one side of a pair only, so A's and B's load drains, the transconductors' sources and the outputs saw up to 12 fF more coupling to vdd, pcas or cmfb on one side than on the other. The load-drain nodes matter most, because the cascode passes what is injected there straight to the output. Each p/n pair is now routed mirror-symmetric, with vss shields between the trunks and the rail trunks outside the last shield, and the ripple testbench with no mismatch at tt now gives 109.8 dB at 200 kHz and 109.1 dB at 2.8 MHz (`signoff sim signoff/arrevo.toml ripple --corner tt --samples 0`, extracted section).

**Magic's latch-up rule failed with several rows in one guard ring.** Taps were too far from the inner rows' diffusion. Every row of devices now has its own ring.

## Bias block

**The ngate kicker's pull-up sat on an invalid model bin.** A pfet_01v8 of 0.42/20 um has a negative Pclm at the ss corner, which ngspice rejects as fatal unless model checks are switched off, as signoff's start-up file does. The device is now 0.42/16, which every corner accepts. A scan of every MOS size in the netlists at all five process corners and at -40, 27 and 85 C found no other size with that fault.

## Model

**A biquad fitted at one frequency missed the cutoff by 1.4%.** Each integrating node loses about 0.69 uS at low frequency and about 1.2 uS near the cutoff, so no single set of f0, Q and gain matches the filter everywhere. The model bench first took every block figure at 469 kHz. It now takes the loss from 1 kHz and the capacitance and the rest at the model's own cutoff, iterated, which leaves 0.13 to 0.17% between the model's cutoff in Icarus and the whole filter's ac run at the three corners.

**The model's supply mean hid the low ripple frequencies.** The ripple path acts on the supply's deviation from a running mean, and a 20 us mean removed everything below about 8 kHz, so no fit could match the transistors' flat transfer at 10 kHz. The mean now has a 200 us time constant, and the model bench lets it settle for 200 us before its sawtooth window.

**The ripple path fits the worst seed to within a few dB only.** The model injects the supply deviation into both integrating nodes, with a conductive and a capacitive part, and only three of those four terms are independent at the output. The transistors' transfer also carries the common-mode loops' dynamics. The fit to the seed with the largest transfer at 200 kHz is off by 2.0 to 4.1 dB at its worst point (near the cutoff). Against that seed's sawtooth transient the model reads 1.1 to 3.0 dB too much rejection at 200 kHz and 1.3 to 1.4 dB too little at 2.8 MHz. Richer numerators did not bring the fit under about 2.5 dB, so the model stays as it is, and the datasheet quotes the transistors' ripple figures.

**On the extracted macro with the buffer the single-seed fit turned optimistic.** The supply transfer is now nearly flat up to 10 MHz (about 70 dB), and the worst seed changes across the band (seed 1 below the cutoff, seed 8 above it). Fitted to seed 1 at 200 kHz, the model read 0.2 to 1.8 dB more rejection than the transistors at 200 kHz and 1.0 to 4.9 dB more at 2.8 MHz over the three corners in both modes. The fit now targets the envelope of the ten seeds (their largest transfer at each frequency, 10 kHz to 100 MHz) and stays on or above it. A real pole for a direct output path only narrowed the spread from 1.6 to 2.7 dB to 1.2 to 2.2 dB, so the four terms stay.

**The envelope fit was still optimistic under a planted fault.** The seeds' transfer rises again above 10 MHz towards a peak near 40 MHz, and a sawtooth's fast reset passes through it. With the balance MIMs at their old size the model read 4.1 dB too much rejection at 2.8 MHz. The bench now estimates each seed's sawtooth rejection from its .ac transfer (within 0.03 dB of the transient at 200 kHz and 0.18 dB at 2.8 MHz once the .ac sweep reaches 100 MHz) and raises the fit wherever the model's own estimate comes within 0.5 dB of the worst seed's. The model is then 0.5 to 2.0 dB pessimistic at both sawtooth frequencies, at every corner in both modes.

## Sequencer bench

**A typical model passes a ready count that is too short.** Around a model at the typical cutoff a count cut from 44 to 30 still met 2 mV at ready (1.14 mV). The bench runs the model at the slowest cutoff that the specification allows (0.35 MHz, Q = 1), and checks the output from ready onwards as well as at the edge, because at counts of 28 and 30 the ringing crosses near its final value at ready and undershoots by 2.65 mV half a microsecond later. The bench also holds the wake budget of 1 mV, so it catches a cut from 44 to 40.

## Sequencer flow

**The sequencer's leakage read low with three corners loaded.** With ff_100C_1v95 loaded as a third corner next to the slow and fast libraries, OpenSTA gave 618 nW, of which 249 nW for the flip-flops, while the library's own tables add up to about 357 nW for them. The flow script now reads leakage in a session of its own with only ff_100C_1v95 loaded, which gives 729 nW.

**A combinational precharge failed setup by 18.6 ns.** Precharge low in sleep made it follow wake and rst_n through gates, and those paths met the 10 ns bound on the asynchronous inputs plus the outputs' 25 ns external budget. The constraints now bound paths from wake, rst_n and wide to the outputs at 35 ns, which keeps 10 ns inside the block.

**bw must follow wide in sleep without a clock.** That needs a flip-flop with both an asynchronous set and clear. read_slang takes only one asynchronous control per flip-flop, Yosys left an asynchronous-load flip-flop unmapped, and a latch left OpenSTA with an unclocked pin. The kit's sky130_fd_sc_hd__dfbbp_1 is placed by hand under `SYNTHESIS`, with a behavioural model of it for simulation.

## Drawn bias block

**The first bias layout drew every wire a thousand times too small.** A klayout.db Region takes integer boxes, and a DBox inserted into it is read in database units. Every wire now goes through `to_itype(dbu)`.

**The start-up testbench printed 0 us as its worst figure.** In an ngspice control block, `{$line}` in a vector name works in `let` and `meas` but not in an `if` condition. The testbench compares a plain vector instead.

**The bias block could not be made 200 um wide.** For copy 2 of each mirror to be the mirror image of copy 1 with every centroid on the row's centre line, each stack needs four fingers, so the NMOS row holds 192 um of gate length. The block is 225.4 x 88.1 um.

**An inspection copy of a signoff deck ran at 1.8 V.** signoff appends the corner's `.param vdd` after the control block, where it overrides the deck's own `.param vdd=1.8`. A copy cut off at `.control` loses it, so copies for reading operating points keep the deck's tail.

**The bias clamp fault went uncaught once the top level had its layout.** Its build remade only the bias block's GDS, while every filter bench simulates the top level's GDS, which still held the clean block. Both circuit faults now rebuild `build/gds/arrevo_filter.gds`, which depends on the blocks below it.

## Top level

**Via pads on met5 broke the met5 spacing.** The via stack grows every pad to the kit's least met5 area (4 um2), so a 1.6 um pad became 2.55 um long and stuck out 0.475 um beside lines at the least spacing. A via4 under a met5 line is now drawn alone, enclosed by the line itself.

**A shield's via4 fell outside its met5.** One tap was placed where that shield did not run. Taps now sit only where the shield runs.

**The first extracted macro lost 6.6 dB of ripple rejection to the top level.** It gave 102.7 dB at tt and 200 kHz without mismatch, against 109.3 dB with the top level schematic. Section 2's MIM array has three outp lines and two outn lines, so midp and midn each crossed outp once more on met5 (about 0.45 fF a line), and outp, the upper line of the B-input bundle, lay nearer the midp/midn bundle than outn did. Section 1's common-mode ripple therefore reached section 2 as a differential signal. A 1.8 um met4 piece of outn under both lines at section 2's outn trunk and a met5 vss cover over the whole B bundle brought it to 110.4 dB at tt (108.4 dB worst, fast_hot at 2.8 MHz).

**The top level's wiring moved the slow end of the cutoff inside 3%.** The extracted top level adds about 102 fF to each of midp and midn and 86 fF to each of outp and outn, where the schematic had estimated 40 fF, and the cutoff fell by about 0.5% (0.3600 MHz at slow_cold and 85 C, 2.9% inside the window). The MIM units went from 28.5 to 28.4 um, which gives 0.3622 to 0.6151 MHz (3.5% and 5.4% inside). The section's own row, whose window assumes Q = 1, now reads 0.2983 to 0.4986 MHz, 2.4% inside its fast end.

**The LEF abstract gave the supply rings as one small piece each.** Magic takes a port's geometry from the piece of metal under its label, and the rings are cut into pieces by their via4 contacts, so vss came out as a 3 x 2.8 um rectangle and vdd as one via. The top level now draws a pin shape (datatype 16) with its name over each side of each ring and over each signal pin's stub, and Magic writes every named pin shape as a port of the pin. vdd reaches the right edge through a gap in the vss ring, so both rings have a pin at the macro's edge.

**The model bench simulated the top level from its schematic.** Its decks inlined netlist/arrevo_filter.spice beside signoff's netlist, so the whole filter's response ran with a schematic top level. The bench now lists arrevo_filter and drops each subcircuit of a schematic file that signoff's netlist already serves, as signoff does for a plain deck, and its stated top-level loads carry the drawn wiring (102 and 86 fF) in place of the 40 fF estimates.

**The model's ripple path grew optimistic on the extracted macro.** With the bias block, the top level and the kit inverters extracted, every device of the mismatch samples draws anew, and the seed with the largest transfer at 200 kHz (now seed 8 at every corner) falls off more slowly above the cutoff than the model's four ripple terms can follow. The fit error rose from 2 to 4 dB to 9 to 12 dB, and the model now reads 1.6 to 5.0 dB more rejection than that seed's transient at 200 kHz and 7.4 to 11.8 dB more at 2.8 MHz. No row holds the ripple path's accuracy yet, so the model stays as it is and the datasheet quotes the transistors' figures.

## Output buffer

**A plain five-transistor follower put 7 mV of common-mode error on the pins.** Its mirror's diode side sits at vdd less one VSG while its output side sits at vcm, and the input pair's drains differ by the same amount. At fast_hot the pins sat 6.8 mV above the buffer's inputs and at slow_cold 3.6 mV below, against a budget of 4 mV. Stacking each input device and each mirror device as a pair on one gate (the bias block's trick) brought it to -3.8 to +3.6 mV over the three corners and at most 2.6 mV at the three crossings tried (ss and fs at 1.62 V and 85 C, ff at 1.98 V and -40 C), buffer alone, schematic.

**The stacked pairs first halved the buffer's bandwidth.** With the upper input device at 4x the lower one's W/L, the lower one's triode resistance degenerated the pair to about 190 uS. With long mirror devices (16/4 under 32/2) the mirror's own pole fell to about 14 MHz, so above it only half the signal current reached the output. The lower input devices are now wider than the upper ones (96/0.5 under 64/0.5) and the mirror devices small (8/1.5 under 16/0.75), which gives 34 to 43 MHz into 1.2 pF.

**A cascoded mirror had no headroom at fs, 1.62 V and 85 C.** The mirror's lower device and its diode-side cascode split one VSG between them, and at fs and 85 C that VSG (0.48 V) only just covered both saturation voltages. Either the cascode or the lower device sat in triode whatever its gate bias. The stacked mirror needs no bias line and keeps 180 mV on its upper output device there.

**With only the pin's wiring on it the follower kept 55 to 58 degrees.** The loop crosses over near 220 MHz when the ADC's capacitor is switched away, close to the mirror pole. A 0.25 pF MIM on each output moves that crossover to about 120 MHz and gives 62 to 64 degrees on the extracted buffer, for 20% of the bandwidth with 1 pF.

**The tail had 38 mV at the SFDR tone's trough at fs, 1.62 V and 85 C.** The tail runs at the bias units' current density, so only the input pair's VGS can give it room. Widening the lower input devices to 96 um halved their drop and brought the tail to 48 mV.

**The first droop figures were 0.15 dB too small, and alike at every sample rate.** The script read each sample where the track clock fell through half its swing, and on the testbench's 0.25 ns grid that point already held the track gate's charge injection. The injection follows the signal and added about 1.5% to the held tone. The sample is now read at the last point where the clock still stands at its high level, and a test with an injection step on the edge holds it there. At tt the droop fell from a signed -0.15 dB to -0.015 dB, and the macro without the buffer now reads 0.51, 1.10, 2.15 and 3.91 dB at 2, 4, 8 and 16 MS/s from the same waveforms, where the earlier reading had given 0.37 to 3.77 dB.

**The droop is 0.11 dB at slow_cold, not near zero.** The waveforms at slow_cold and 85 C show why. When the track gate closes, the 1 pF capacitor at the ADC's common mode pulls the pin about 45% of the way back to it. The buffer takes back most of that in about 15 ns and then creeps, because the track gate's 2 kOhm at that corner and the buffer's 30 MHz there put two time constants of a few ns in series. At the end of the 31 ns track the capacitor is still about 1% short. More tail current would buy margin, within the buffer's 100 uA, if the droop row ever needs it.

**The pins drift to about 1.45 V in power-down.** The wake waveform at slow_cold and 85 C shows the buffer's outputs high while en is low, because with its tails off nothing holds them against the PMOS devices' leakage. They come back to vcm about 1 us after en, once section 2's bias line is up, and before precharge is released, so every wake figure holds. A defined level in sleep (a clamp to vcm through the precharge signal, for example) is not built yet.

**The planted tail slip did not move the phase margin row.** A p-side tail at a quarter of its width leaves the p follower with more margin and the row takes the weaker side. The slip is caught by the SAR droop row instead, which sees the slower follower.

## SAR front end

**Standard-Vt transmission gates did not track at slow_cold.** At 0.9 V and 1.62 V a gate of nfet_01v8 and pfet_01v8 was about 116 kOhm even at 10/20 um. The testbench's gates use the low-Vt devices, 440 Ohm at tt and 2.3 kOhm at slow_cold.

## Top level with the buffer

**The buffer's load pulled the cutoff up by 8%.** Section 2 had carried the ADC's 1 pF and section 1 its balance. With the buffer's 0.13 pF and a 0.1 pF balance in their place, the MIM units grew from 28.4 to 29.5 um, which gives 0.3656 to 0.6236 MHz on the extracted macro (4.5% and 4.1% inside the window). The section grew 3.3 um in height, and the top level's constants for the section's ports below its MIM array moved with it.

**The buffer cost 20 dB of the macro's own symmetry at 2.8 MHz.** The whole extracted macro without mismatch read 91.0 dB at tt and 2.8 MHz, against 109.6 dB before, while 200 kHz stayed at 107 dB. The pins are the followers' outputs, about 2.5 kOhm at 2.8 MHz, and outp ran 1.4 um from the end of the vdd ring and 3.7 um from the buffer's vdd tab, where outn had no vdd near it. About 1 fF of difference is enough for 87 dB there. The ring's opening and the tab now end 10 um from outp, and the macro reads 110.6 dB at tt and 2.8 MHz.

**The section's own row fell to 1.5% inside its slow end.** Its testbench still loaded the section with the ADC's 1 pF, which the section no longer drives, on top of the larger MIM units (0.2792 MHz at slow_cold and 85 C against 0.2751). The testbench now drives the buffer, as section 2 does in the filter, which gives 0.2988 to 0.5084 MHz.

**Section 2's vss trunks broke the met3 spacing at the buffer's edge.** The buffer's vss stubs sit 0.2 um nearer its axis than the section's trunks. Each trunk now ends at the buffer's edge, where it abuts its stub.

## Bandwidth bank

**The first bank sizes, taken from the schematic, gave a mode ratio of only 1.93 to 1.96 on the extracted macro.** With 10 fixed units of 15.46 um and 12 switched units of 15.18 um a node, the extracted cutoff at bw = 1 ran from 0.713 to 1.208 MHz, 1.9% inside the slow end of its window. Each floating plate carries 191 fF of its own (112 fF to vss, 63 fF to its own node's lines and 11 fF to the other plate), and the nodes' own wiring does not switch, so each node kept more than half its capacitance. The units went to 15.19 um fixed and 15.39 um switched, which leaves the node at bw = 0 as it was and gives 0.7338 to 1.2429 MHz at bw = 1 (4.8% and 4.6% inside) and 0.3633 to 0.6261 MHz at bw = 0 (3.8% and 3.8% inside).

**The cutoff window at bw = 0 lost 0.5% of margin to the bank.** The ratio of the fastest to the slowest cutoff grew from 1.706 to 1.724. The cause was not isolated. The 44 small units carry more perimeter and more wiring than the 12 large ones did, and those need not follow the MIM corners as the plate area does. Centred, the window keeps 3.8% at each end, against 4.5% and 4.1% before.

**At bw = 1 the floating plates started each wake at -0.45 V.** The wake testbench starts from a filter that was never precharged, whose nodes sit near 1.4 V, and the plates sit at vss. When precharge pulled the nodes down to vcm, each plate was pushed 0.5 V below vss, the switch's drain junction clamped it, and the plates then crept back over tens of microseconds. That left 0.87 mV of differential error at ready at slow_cold and 85 C and a slow drift after it. A plate reset switch (nfet_01v8, 1/0.15 um) on each of cswp and cswn, gated by pre, now holds the plates at vss under every precharge, whatever bw is. Every wake and every mode change under precharge then leaves the plates at vss with their nodes at vcm, and the error at ready fell to 0.0003 mV.

**The bank's drivers leaked 104 nA in power-down at bw = 1.** Their PMOS devices (pfet_01v8, 1/0.15 um) are off when bw is high, and at ff and 85 C a pfet_01v8 of that length leaks 57 nA. At L = 0.5 um it leaks 4 pA, so the drivers' PMOS devices are now 1/0.5 um and power-down reads 20.3 nA in both modes.

**The section's switches did not fit under the middle of the bank.** Centred below it they made the middle tier 96.7 um tall. They sit under pair A instead, and both plate buses run the same span under the bank with vss on both sides, so cswp and cswn match to 0.03 fF in every coupling although they are not mirror images.

**The new bank's equal line counts left outn 3.3 fF heavier to vss.** The old array had three outp lines and two outn lines, which offset about 2.7 fF that the rest of the section puts on outn. With six lines of each, column 0's vss strip now ends 0.2 um from the outer outp line, which brings the difference to 0.2 fF. The top level's piece of outn under section 1's lines across section 2 went too, since each of midp and midn now crosses as many outp lines as outn lines.

**The `full` line needed a track of its own down the left channel.** Every left track was taken through the bias rows, and with the channel where it was the section came out 1.4 um wider. The left channel now sits 1.6 um from the tails' ring instead of 3.0 um, and the top level's constants for the left trunks moved with it.

## Sleep

**With precharge released in sleep the power-down current did not move.** At fs, 1.98 V and 85 C the nodes floated up to about 1.77 V and the current stayed at 61.7 nA against 63.4 nA, because the off precharge switches (pfet_01v8_lvt and nfet_01v8_lvt) leaked the PMOS loads' current into vcm as the closed ones had. An lvt pfet whose node floats to vdd has no gate drive to hold it off, and at fs and 85 C a 4/0.35 one leaked 0.8 uA there. The pfets are now standard Vt, 4/0.35 (4/0.15 leaks 13 nA at ff), and the nfets stay lvt, since their gate then sits 0.9 V below vcm. Every process now draws 1.5 to 1.9 nA at 85 C on the crossings schematic.

**Standard-Vt switches of the old size left the nodes 76 to 119 mV apart at release.** At ss, 1.62 V and -40 C only the nfet conducts near vcm, and the bias start-up lifts the common mode about 0.3 V under precharge. A standard-Vt nfet of 2/0.15 with a 40/0.35 pfet, and standard-Vt switches with a 4/0.35 equaliser, both left the bias lines 1.2 to 1.9% and the common mode 8 to 9 mV off at release. An lvt pfet of 4/2 leaked 20.8 nA at fs. With a wide lvt nfet the bias lines at release were 1.8, 0.18 and 0.15% off at 2, 8 and 16 um on the schematic, but on the extracted macro at slow_cold and -40 C 16 um still left them 2.9% off and the common mode 10 to 12 mV off. At 48, 64 and 96 um they were 0.49, 0.33 and 0.25% off, with 3.4, 4.4 and 6.1 mV of excursion after release from the switch's charge, so the nfets are 48/0.15.

**The wide switches alone left p and n 7 to 9 mV apart at release, cold.** Near vcm at -40 C the switches take the transconductors' differential current only with a few mV between the nodes. An lvt pfet of 8/0.35 between outp and outn under precharge holds them within 3 mV, and in sleep both of its ends float up together, so it draws nothing.

**The first layout of the wider switches cost 3 dB of the macro's symmetry.** The vcm strips put 1.16 fF more on outn than on outp. With the vcm bus at the top of the nfet row the difference is 0.06 fF and the symmetry is back within 1.3 dB of before.

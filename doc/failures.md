# Design failures

Each note gives the symptom, the cause and the fix.

## Converter runs twenty times slower than planned

The power bench (80 ns of the whole core with the encoder) took 21 minutes of CPU, about 0.1 s per time point.
Three things added up: the print step of 10 ps also became the largest time step, the XSPICE bridges of the encoder made ngspice cut trtol from 7 to 1, and the sparse solver spent more time than the PSP device evaluations on a matrix of about 1,300 devices.
The converter decks now set a largest step of 100 ps, the KLU solver, `xtrtol=7` and trapezoidal integration at reltol 1e-3. A 10-cycle run fell from 251 s to 37 s, and the 152-cycle ramp at tt takes 12 minutes. The offset bench, which judges millivolts, keeps reltol 1e-4 (with KLU and trapezoidal integration).

## Slice decisions stuck at small inputs

With the input 2 mV either side of the tap and alternating every cycle, every decision came out low.
The regenerating L2 coupled its previous decision back into L1 through the gate-drain capacitance of L2's track pair just as L1 sampled, which acts as hysteresis.
Two cross-connected neutralising devices on L2's inputs cancel that charge.

## Systematic offset from the shared tail bias

Each clock edge moved the slice's shared tail bias node, and the preamp tail current kicked the tap through the ladder's 400 ohm.
The preamp tail gate now sits behind a 10 kohm filter.

## Power-down leakage of the slices

With gate clamps alone, the slices leaked 1.2 uA each at ff_hot in PD, about 20 uA for the array.
Series switches of minimum length under each tail and under the bias reference cut it to 0.11 uA per slice.

## L1 headroom at ss_cold

The first sizing left 0.04 V between the L1 tail's drain voltage and its saturation voltage at ss_cold and the lowest tap.
Doubling the bias reference and tail widths and widening L1's clock switches raised it to 0.13 V.

## Offset bisection flipped at its own threshold

The first offset run stopped at its first step: with the input exactly at the nominal threshold, the three read cycles gave 1, 0, 1.
An input within microvolts of the threshold is decided by the comparator's memory of its last decision, so any cycle can flip.
Each step now takes the majority of three cycles, and a level between the logic levels still fails the run.

## Offset search stepped the wrong way

In the first mismatch runs the bisection walked towards +40 mV although the comparator decided high at every step.
The deck counted the three decisions with `let ones = (first > 0.6) + ...`, and ngspice's control language reads `>` in a `let` as an output redirect, so the count never existed and every step took the low branch.
The count now uses `gt`. The measurement code also recomputes the search from the logged decisions and refuses a log whose inputs differ from it, which is how the fault showed.

## Ripple supply stalled the operating point

With the ripple as a second source in series with AVDD, gmin stepping failed and the operating point fell back to source stepping, which ran for over 20 minutes without finishing.
AVDD is now one pulse source whose levels are set by a parameter, so the clean ramp has the same topology as the rippled ones.

## Ripple run past its time limit

One ramp of the whole core takes 12 minutes alone and about 20 minutes while the other benches load the machine, so a run that holds three ramps in one ngspice process would pass its 45-minute limit.
The ripple bench starts its three ramps as three single-thread ngspice processes from the same corner header, which draws the same mismatch in each. Each run prints the ladder taps at t = 0, and the shift is refused unless they agree in all three.

## Parity thresholds too coarse for the ripple row

The first whole run missed the ripple row at every corner and seed, 6.4 to 7.2 mV. The clean ramp alone, with no ripple, gave even and odd thresholds up to 5 mV apart, so most of that figure was the estimator's own error.
The first latch was read 100 ps into regeneration, where the offsets of its cross-coupled pair and of the later stages have not yet acted. In 4 of the 34 parity brackets of a clean ramp the latch output did not change sign across the bracket, and the estimate fell back to the bracket's middle, up to 2.8 mV off.
The latch is now read 250 ps into regeneration (2.9 time constants of 85 ps, the slowest corner's), where the outputs at a bracket are at most 0.27 V, still inside the 0.48 V swing. Re-read from the same records, the clean parity difference fell to 0.4 to 2.9 mV and one bracket in 34 fell back. The shift then reads 3.9 to 5.9 mV, which is inside the limit by less than the estimator's own error, so the row is marginal until the estimator is calibrated against a DC bisection of the same comparator.

## Slice resistors missing from the layout netlist

The first LVS of the drawn slice found no rppd at all. Magic writes its rppd resistors without EXTBlock (111/0), and without that layer the kit does not recognise the resistor.
`make layout` now passes Magic's GDS through layout/fix_gds.py, which adds EXTBlock over each rppd's pSD area, 0.18 um beyond the poly.

## Gate and source shorted on a generated transistor

A trial device drawn with gate contacts at both ends had its source columns run down to the ground rail across the lower gate strap, which shorted gate and source.
Every transistor in the slice now has its gate contacts on one side only, and its sources leave on the other.

## Generated pads below the minimum metal area

The first DRC of the slice failed M1.d and M2.d on pads the generators draw but the slice does not use: the far gate pads of the preamp pair's fingers and the metal2 pads on resistor heads that connect through metal1.
The script extends every such pad to the minimum area.

## Notches between vias on one stub

Where a stub's via1 and via2 pads sat less than 0.21 um apart on a narrower wire, the notch between them failed M2.b.
Stubs are now as wide as the via pads and at least 0.6 um long.

## Slice area reported as 1.9e8 um2

The abutment box was given to Magic in internal units, but Magic reads the FIXED_BBOX property in the units set by the kit's startup file (microns), so the box came out 200 times too large.
The script now gives the box in microns.

## First-latch regeneration slowed by the layout

The first extracted slice regenerated with a time constant of 290 ps at tt, against 63 ps for the schematic in the same bench. The latch outputs ran on the channel tracks above the devices, so every drain and gate stub of the first latch was 10 to 13 um of metal2 beside other stubs, which put 32 fF on each output, 3.2 fF of it between l1_n and l1_p.
The latch outputs and the preamp outputs now run on four low tracks just above the devices, and the loads drop to them on metal4. Each output carries 14 fF of wiring and the time constant reads 105, 96 and 125 ps at tt, ss_cold and ff_hot (benches/slice_decision.sp, extracted), still about 1.7 times the schematic's 63, 57 and 75 ps.

## Regeneration measured from before the edge

With 3 mV at the input, the first latch was already more than 20 mV apart when its regeneration began at ss_cold, so the time to grow from 20 mV to 80 mV was taken from a later cycle and came out negative.
The decision bench now applies 0.3 mV for the edge on which the time constant is measured.

## First latch still slow over its low tracks

With its outputs on the low tracks, the first latch still regenerated with 105, 96 and 125 ps at tt, ss_cold and ff_hot (benches/slice_decision.sp, extracted), against 63, 57 and 75 ps for the schematic. Each output carried 14 fF of wiring, 3.2 fF of it to the other output. Removing capacitors from the extracted netlist showed the spread: 87 ps at tt without the coupling between the outputs, 58 ps without any wiring on them.
The outputs ran 24 um, from the track pair past the cross pair, clock switches, tail and power-down switch to the loads and the second latch. The loads reached them on 14 um drops of metal4, the pair sources rose to the channel between the drains, gate stubs stood 0.24 um beside drain stubs, and the second latch's output tracks ran 0.3 um from the first latch's.
The tail, power-down and clock switches now stand ahead of the pairs, the pair sources reach the switches on straps below the row, and the outputs run on the two lowest tracks, 1.2 um apart, with the gate stubs 0.8 um from the drains. The loads stand just above the output tracks, and the second latch's outputs leave their drains downwards. Each output carries about 6 fF, 2.0 fF of it to the other, and the time constant reads 81, 75 and 96 ps. An extraction of the cross pair's part of the slice alone puts about 1 fF of the remaining coupling there, where each gate runs beside the other output's drain contacts. A cross pair of four-finger islands with shared drains and its gate contacts below the diffusion was tried and read 85 ps at tt, with 7.4 and 6.3 fF on the outputs.

## Gate stubs of adjacent pairs drawn on one spot

The first LVS of the reworked first latch merged pre_p and l1_p into one net.
The track pair's last gate stub and the cross pair's first gate stub each stood 0.8 um outside their islands, and the islands were 1.6 um apart, so the two stubs fell on the same place.
The cross pair now starts 1 um further on.

## Planted load fault counted as no catch

After the extraction joined `make layout`, the slice's planted fault failed in its build and signoff counted it as no catch.
The extraction that writes the converter benches' netlist refuses a layout that does not match its schematic, so the build stopped before signoff's own LVS could refuse the fault.
The fault now builds with `make layout-gds`, which writes the GDS and the stack alone.

## Bent rsil loads not extracted

A preamp load drawn as one bent rsil (the generator's snake option, seven fingers of 23.57 um) failed LVS with no rsil found in the layout.
Magic extracts the bent body with both ends on one net, 333 um long and 2 or 10 um wide. The generator also leaves Magic's units set to internal units and draws the cell offset by the current box position. The kit's KLayout rsil PCell has no bends, only rppd and rhigh do.
The preamp loads stay seven straight segments each.

## Ladder taps followed the supply ripple

With VIN held at 0.97 V and a 50 mVpp, 250 MHz square wave on AVDD whose edges lead the rising sampling edges by 100 ps, tap minus VIN moved at every sampling edge by ±1.9 mV at taps 4 and 12 and ±3.5 mV at tap 8, at tt and at ff_hot (benches/ripple_taps.sp, schematic, nominal models). The shift grew linearly from both ends of the ladder towards tap 8.
Each preamp output follows AVDD through its rsil load and couples the step into its tap through the 30 fF gate-drain overlap of the reference input device. The charge from all inner taps collected on the midpoint capacitor, which discharged only through 400 ohm of ladder (0.54 ns), and the capacitor's return on AVSS moved with the supply current in the shared bench ground.
The half-segments are now 12.5 ohm (0.8 mA through the ladder, 1.5 mW from the references) and the midpoint capacitor returns to REFB_F. The same deck reads 0.80 mV at tt (tap 8) and 1.34 mV at ff_hot (REFB_S, where the kick on VIN through its 50 ohm source is what is left). The lower ladder impedance alone bought 3.5 to 0.9 mV at tt, and the capacitor's new return 0.9 to 0.8 mV. A ladder of half that impedance again read worse at ff_hot (1.45 mV), because the taps then no longer follow part of the kick on VIN. Input devices of half the width at the same area halved the overlap as well but cost a fifth of the preamp gain, so they were not kept.

## Top comparator's input pair out of saturation at ff_hot

Fed from locfa_bias instead of an ideal 40 uA, the slice bench put the input pair at the top tap (1.12 V) 37 mV into its linear region at ff_hot with a 20 mV input, and 7 mV from it at balance. The load drop there was 0.29 V.
The constant-gm core on rsil raises every copied current with temperature (ib is 38 % above tt at ff_hot), and the rsil loads rise with it, so the preamp load drop grew by 30 % from tt.
The preamp tail is now 0.5 um long against the 0.25 um bias reference, which holds its current within 5 % across corners, and runs 250 uA into 1.8 kohm loads. The top-tap pair is now 30 mV inside saturation at balance at ff_hot (14 mV outside it with a 20 mV input, which leaves that decision unchanged). The ff_hot preamp gain fell from 3.36 to 3.06 in exchange.

## Latch swings outside 0.3 to 0.5 V with the real bias

The same bench gave L1, L2 and L3 swings from 0.33 V at ss_cold to 0.57 V at ff_hot.
The latch tails copied the reference's spread of -28 % to +38 %, and the rppd loads cancel only a little of it.
Latch tails 0.35 um long narrow their current spread to -16 % to +18 %, and the loads were resized. The swings are now 0.37 to 0.48 V.

## CML-to-CMOS delay at ss_cold with the real bias

The delay was 233 ps at ss_cold from the bias core, against 203 ps with the ideal 40 uA. The stage's tail current follows the reference down by 28 % at ss_cold.
The tail is now 0.7 um long, which keeps 95 % of its tt current at ss_cold. The bias core's PMOS mirror and its outputs were lengthened, which raises ib at ss_cold from -28 % to -24 % of tt. L3 swings 0.40 V or more, so the stage steers fully, and its output inverter was made smaller. The delay is 195 ps at ss_cold with 49 uA static at tt.

## Bias start-up slowed by a long core

With every core device 1 um long for supply rejection, the far slice settled in 17 to 19 ns (startup bench, against the specification's 20 ns). The NMOS side of the core then carried 88 um2 of gate on one node.
The NMOS side keeps its short devices, and only the PMOS mirror (8 um by 1 um) and the outputs (3 um by 0.4 um) were lengthened. The far slice settles in 14.1 ns at ss_cold.

## Offset bench stopped on one mismatch draw

With the resized slice, seed 23 of 40 stopped with 'timestep too small' at 4.75 ns in every step of its search, as the bias boost window closed.
Trapezoidal integration with a largest step of 100 ps did not converge through that edge for this draw.
The bench now holds the largest step to 50 ps, which costs about half again in run time. Seed 23 then reads 0.71 mV, the same as under gear integration, and seed 5 moves by 0.02 mV between trapezoidal and gear integration.

## Offset above its budget

The offset bench read 4.01 mV over 40 seeds at tt, above its 3.5 mV budget (LOCFA architecture, Budgets), and its upper 95 % bound was above the specification's 5 mV.
Each pair's share was found with the offset bench at nominal models, by a 5 mV gate shift or a 2 nm length change on one device of the pair: the L1 cross-coupled pair 2.2 mV, the L1 track pair 2.0 mV, the preamp pair 1.4 mV, the L1 loads 0.9 mV, the preamp's length mismatch 0.9 mV and the cross pair's 0.8 mV. The kit draws each device's length with a sigma of 2 nm whatever its area, so the short L1 and preamp devices added length mismatch to their threshold mismatch.
The L1 track pair is now 5 um by 0.3 um, the cross pair 7 um by 0.18 um, the L1 loads 1 um wide, and the preamp pair 0.3 um long. The extra load on the preamp output is paid for by the lower preamp load resistance. The same estimate gives 2.4 mV, and the offset bench reads 2.73 mV over 40 seeds at tt.

## Preamp output cut from the first latch after the resize

The first LVS of the resized slice found pre_p in two pieces, the preamp and its loads on one and the first latch's track-pair gates on the other.
The track pair's fingers grew from 1.5 to 2.5 um, which lifted their gate contacts above track -1. The via that took pre_p from track -1 up to the gate stub now sat below the stub's lower end.
pre_p now climbs on its own stub from the gate contact down to track -1.

## First-latch time constant over the row at ff_hot with an ideal bias

With the decision bench's ideal 40 uA bias, the resized slice read 102, 84 and 149 ps at tt, ss_cold and ff_hot (benches/slice_decision.sp, extracted), and its schematic alone read 117 ps at ff_hot against the row's 110 ps.
The resized latch tails are sized for the current of the constant-gm bias core, which gives the slice 52.6 uA at ff_hot, 31% more than the ideal source.
The bench now feeds the slice from locfa_bias, as the converter does, and prints the bias current. The schematic then reads 82.4, 81.6 and 91.6 ps.

## First latch slow on its old wiring at the new sizes

The resized pairs drawn on the old wiring regenerated with 105.8, 107.5 and 113.5 ps at tt, ss_cold and ff_hot (benches/slice_decision.sp fed from locfa_bias, extracted), against 82.4, 81.6 and 91.6 ps for the schematic. Each output carried 6.4 to 6.8 fF of wiring, 2.0 fF of it to the other output. With the ideal 40 uA source at tt, removing capacitors from the extracted netlist gave 80 ps without any wiring on the outputs and 92 ps without the coupling between them, against 102 ps with all of it.
The fingers grew from 1.5 and 2 um to 2.5 and 3.5 um, so the output tracks, which had run above the pairs, now crossed the pairs' contact columns and sources. After the contact and load changes below, extractions of parts of the slice put 1.0 fF of the remaining 1.65 fF in the cross pair, 0.6 fF of it where each gate stub stood 0.8 um beside a drain stub of the other output, and most of the rest on the two tracks, 0.9 um apart for 13 um.
The contact columns of both pairs now cover the middle 40% of each finger, the loads stand over gate stubs of their own net, l1_n runs on a track of its own 2.1 um below l1_p, and the cross pair's islands are mirrored so that the shared gate stub carries l1_p and drops away from the l1_n drains beside it. The second latch's track pair moves between its neutralising devices, so that both outputs end there. Each output now carries 4.8 to 4.9 fF, 1.05 fF of it to the other, and the time constant reads 98.9, 100.4 and 106.0 ps.
Two variants were tried and dropped. Cross-coupling each island within itself, through a second gate contact under the left finger, left 1.25 fF of coupling, added 0.4 fF on the pair's source node and read 100.9 ps at tt against 100.0 ps without it. Wider gate stub spacing in the cross pair (1.2 um) lengthened both tracks and read 101.7 ps against 101.6 ps.

## Parity thresholds pulled to the middle of their brackets

Calibrated against a DC bisection of all 17 comparators (tt, both ripple seeds), the estimator that read the first latch 250 ps into regeneration was up to 3.34 mV off, put clean even and odd thresholds up to 2.92 mV apart and read a known 3 mV square wave on VIN back with errors up to 3.27 mV.
At 250 ps the latch outputs of a 5.6 mV parity bracket reach 0.25 to 0.45 V of a 0.55 V swing, so the outputs are compressed and the interpolation pulls the estimate towards the middle of the bracket. ngspice's steps of 25 to 100 ps during regeneration also resolve a fixed-time reading poorly.
The estimator now times the regeneration: the crossings of 18% and 55% of the swing give the imbalance at the sampling edge, free of the compression and of the cross-coupled pair's own offset. Against the same bisection its errors on both seeds are +0.13 to +0.85 mV, all of one sign and within 0.32 mV of their mean, with clean parity differences of 0.22 and 0.30 mV. On the ripple bench's records of ff_hot, seed 1, the former estimator read a shift of 6.06 mV, with two brackets falling back, where the new one reads 3.81 mV with none.

## Ripple ramps stopped at reltol 2e-3

Both ramps of the first calibration run at reltol 2e-3 stopped with 'timestep too small', at 31 ns and at 148 ns, each after a step of about 60 ps that ran into an edge of the internal clock ck. A truncation tolerance of 14 stopped the same way in three of three short runs of the core, at 7 and 9 ns with reltol 1e-3 and at 29 ns with 2e-3, the first and last on the shared ground node avss.
The looser tolerances let ngspice take longer steps, and in the two ramps these straddled internal clock edges, which are not breakpoints of any source. The Newton iteration then failed there even at the smallest step.
The ripple bench keeps reltol 1e-3 and a truncation tolerance of 7, and is made cheaper only by a 12 ns lead-in in place of 40 ns.

## Wake-up pulses that found DATA_VALID low

The wake-up bench sent PD pulses of 50, 120 and 300 ps 20 ns apart, but DATA_VALID rises 30 to 36 ns after a release, so the second and third pulses arrived while it was still low from the first and never tested a valid DATA_VALID being dropped.
The pulses now come 40 ns apart, after the initial release, each about 5 ns after DATA_VALID has risen at tt, and the long PD follows 40 ns after the last pulse. The measurement refuses a record in which any PD pulse finds DATA_VALID low.

## Converter slowed by the extracted slice

With Magic's extraction of the slice in place of its schematic, the 10-cycle `cycles` bench took 86.8 s of analysis against 51.2 s for the schematic, run side by side at tt.
Magic writes every drawn finger as a transistor of its own, so each slice carried 114 devices instead of 75, with 670 wiring capacitors, most of them couplings of a few aF.
layout/reduce.py now joins the fingers that share gate, bulk, length and both diffusion nets into one multi-finger device, with their widths and junctions summed, and drops couplings under 0.1 fF, as Magic's cthresh would. The slice then holds 88 devices and keeps 98% of its wiring capacitance, and the same bench took 61.4 s. The converter benches simulate this netlist, which signoff accepts as an extraction of the slice because it matches the schematic and keeps more than half of Magic's capacitance.

## Ramps stopped at a tenfold charge tolerance

A charge tolerance of 1e-13 C, ten times ngspice's default, cut a 10-cycle run of the core by a fifth, but in a calibration run at tt it stopped the clean ramp at 82 ns, the square-wave ramp at 31 ns and one bisection at 5.4 ns, each with 'timestep too small'.
For nodes of a few tens of fF the charge tolerance, not reltol, sets the truncation error, so the looser value let ngspice take steps that ran into the internal clock edges, as reltol 2e-3 had done.
The converter decks keep the default charge tolerance.

## Trapezoidal ringing on the extracted slice

With the extracted slice in place of its schematic, the clean-clone run stopped the ramp at ss_cold at 41.5 ns, the wake-up at ss_cold at 29.5 ns and five of the six ripple runs with 'timestep too small', and the schematic had never stopped any of them. Rerun here, the six ripple runs at tt failed between 6.4 and 60.4 ns.
Each stop came after a few points at which ngspice found a singular matrix on an ordinary node of one slice (pre_p, pre_n, cc_out), the mark of a Newton iteration that had already diverged. The rsil bodies, which Magic extracts as loose nets tied to ground through 1e15 ohm, were removed first, because the kit's r3_cmc model already carries their capacitance to the substrate. That moved the stops later but did not end them. Trapezoidal integration damped with xmu 0.4 did not end them either. Removing one seventh of the slice's coupling capacitors let a run that stopped at 29.4 ns pass 31 ns for six of seven such sevenths, and so did all couplings removed or the schematic, so the stop is not tied to one element. Trapezoidal integration does not damp the fastest modes of the circuit, and the coupled latch nodes of the extraction are the likely source.
Trapezoidal integration with a 50 ps largest step still stopped one of the six ripple runs at tt, at 82.4 ns. Gear integration with a 100 ps largest step ran all six and the ss_cold wake-up, but stopped the ss_cold ramp at 127.5 ns, where trapezoidal integration had also stopped. With a 50 ps largest step gear ran that ramp through. The converter decks now integrate with gear at a 50 ps largest step. Gear cost 14% more than trapezoidal integration over 24 ns of the core at tt and 43% more over the whole ss_cold ramp of the schematic (10.0 against 14.3 minutes, side by side). The reduction also joins each preamp load's seven rsil segments into one device of their summed length, as in the schematic, which saved 10% of the run time over the same 24 ns.

## First latch faster on the reduced netlist

Run on the crossings configuration at tt, the decision bench gave the first latch a time constant of 84.3 ps on the reduced netlist that the converter benches simulate, against 95.1 ps on Magic's whole extraction.
Joining fingers into one multi-finger device of their summed width accounts for all of it. With the fingers joined and every coupling kept the bench read 84.9 ps, and with the fingers apart and the couplings under 0.1 fF dropped it read 94.3 ps. Removing the loose resistor bodies and joining the rsil segments moved it by less than 0.2 ps. Why the kit's model treats the joined device differently from its fingers was not traced.
layout/reduce.py now writes only alike fingers (same width, nets and junction on each net) as one device with a multiplier, which is exact, and keeps every other finger apart. The slice then holds 75 transistors instead of 64, and the bench reads 94.5 ps.

## Ripple shift of 16 mV from the first samples at ss_cold

A clean-clone run read a ripple shift of 16.3 mV at ss_cold, seed 1, where the four other samples that had finished read 1.8 mV or less. The whole figure came from comparator 0 on odd edges with the supply edges before the sampling edges, and every other comparator of that sample read 1.3 mV or less.
At ss_cold the decisions of the first samples after PD release are not yet the comparators' own: comparator 0 decided 1 at 7.5 ns and 9.5 ns with VIN at 0.77 to 0.78 V, 17 mV below its threshold. On odd edges its decisions then read 0, 1, 0, 1, 1, and the best single step tied between the wrong early flip and the real one, which the estimator settles on the earlier.
The ripple estimator now leaves out the sampling edges before 12 ns, in whole pairs so that each parity keeps its edges, and the ripple deck holds VIN at 0.78 V until 16 ns, so that every comparator keeps samples of both parities below its threshold. Read again from the same records with the edges before 10 ns left out, the shift at ss_cold, seed 1, is 1.19 mV, and the other samples move by at most 0.06 mV.

## Double bubbles read half the range away

A reading of the encoder found that two wrong comparators near the thermometer edge, which the majority does not remove, leave two one-to-zero lines, and the OR-ROM then names the OR of their codes. At level 8 with comparators 7 and 10 wrong it read 15.
The read-out is now Gray-coded straight from the corrected bits, each bit feeding one Gray bit, and converted to binary. With up to two wrong comparators within three places of the edge the code is off by no more than the farther one's distance from the edge, and the same pattern reads 6. The logic bench checks every such pattern on the RTL. A single bubble still costs nothing, and a clean thermometer reads as before.

## A static model behind the ramp's thresholds

Read by the ripple bench's estimator on its own ramp (5.6 mV per sample, no mismatch, extracted slice), the thresholds stood 0.5 to 1.4 mV above the ladder taps at tt and ss_cold and 1.1 to 2.9 mV above them at ff_hot, the most at the bottom of the range. A model of the taps alone missed them by up to 0.147 LSB at ff_hot, and by 0.166 LSB with the encoder's current proxy in the ramp, against the 0.15 LSB of model_agreement. A DC bisection of comparators 1, 8 and 15 in the converter at ff_hot read -0.95, -0.55 and -0.55 mV, so the shift belongs to the moving input and its reading, not to the static threshold.
One slice driven on the same ramp through 850 ohm, which moves VIN with its own kick as the 17 slices move it through the bench's 50 ohm, shows 0.9 to 1.5 mV of it, with a lag that halves on a ramp of half the slope and turns negative on a falling ramp. The model now adds that slice's shift, read by the same estimator at 0.80, 0.96 and 1.12 V. The rest at ff_hot, up to 2.2 mV at the bottom of the range, is a property of the whole converter that one slice does not show; its cause was not traced. A ramp of twice the slope (11.2 mV per sample), tried to save CPU time, left 0.169 LSB at ff_hot and was dropped.

## Block deck of the model stopped at ss_cold and ff_hot

The first comparator block deck set the regenerating latches by .ic at an operating point with ck high, which failed its gmin and source stepping at ss_cold and fell back to a transient start that ignores .ic. The deck now starts every latch that its input drives at that phase's own operating point and keeps ngspice's default vntol. Its search for the third latch's resolution level did not converge at ss_cold and ff_hot, where t rose with L3 near balance at ff_hot and did not rise within 2 ns at ss_cold, so it was removed. The model counts a decision as resolved only when L3 starts its phase at 20 mV or more, where the search at tt had found 5.9 mV enough.

## Ripple ramp stopped with the encoder's current proxy

With the DVDD current proxy of the encoder in the ripple deck, a clean-clone run (commit f48306b) stopped the ramp of ss_cold, seed 1, with the supply edges before the sampling edges, at 81.5 ns with 'timestep too small'. The five other samples ran through and read 1.23 to 1.76 mV. Rerun alone, the same deck ran through with a largest step of 25 ps, with reltol 5e-4, and with a 1 Tohm shunt from every node to ground (rshunt), each at about the same CPU time. On the clean ramp the shunt moved the thresholds by at most 0.32 mV at tt and 0.01 uV at ff_hot, so the ripple deck now sets rshunt = 1e12. Why that one run stopped was not traced.

## First latch slow at ff, 1.14 V and 105 C

Run at the crossings of the specification's ranges, the first latch of the extracted slice regenerated with 125.6 ps at ff_hot_low (ff, 1.14 V, 105 C) and 115.2 ps at ff_wcs_hot (ff, 1.26 V, 105 C, worst-case resistors and capacitors), above the slice's 110 ps, while every decision stayed right. The bias core delivers 12% less current at 1.14 V than at 1.26 V, so the L1 tail fell from 153 to 134 uA and the cross pair's gm R from 2.32 to 2.13, with about 41 fF on each output. Longer loads alone, a 30% larger tail alone and a 40% wider cross pair alone left 113.5, 113.3 and 123.0 ps at ff_hot_low, because more current through the same pair lowers its gm/Id and a wider pair adds its own capacitance. The L1 tail is now 1.6 times the L2 and L3 tails (23.2 um) with its power-down foot scaled to match, the cross pair 9.8 um wide and the loads 7.5 um long, which gives 101.0 ps at ff_hot_low and 92.1 ps at ff_wcs_hot (Crossings). Active power at tt rose from 16.9 to 18.4 mW in the clean-clone runs of commits 94cd06f and c82ce92.

## Model block deck after the first latch's resize

With the larger first latch, the model's block deck stopped at ff_hot. L1 started from 100 uV brought L2 to 11 mV at the falling edge, above the deck's small-signal limit of 10 mV, and L3's time constant from starts of 10 and 100 uV differed by 8.3%, above the deck's 5%, because the smaller start was of the order of the latch's own offset during the measurement. L1 now starts from 3 and 30 uV and L3 from 30 and 300 uV. At ff_hot this gives L2 starts of 1.7 to 1.9 mV and L3 time constants of 78.3 and 80.2 ps.

## Missed decision at ss_cold after the first latch's resize

The first clean-clone run with the resized first latch (commit c82ce92) failed the ripple row at ss_cold, seed 1, with 7.31 mV. Comparator 4 read 7.5 mV apart on its clean even and odd edges, because one odd sample 1.2 mV above its threshold came out 0 while its first latch had regenerated to 1. Run again with the slice's internal nodes saved, L2 and L3 took the right value, but the CML-to-CMOS output fell only to 0.40 V by the rising ck edge and then stalled there while the edge disturbed L3, so dec rose too late and the hold latch, open only while ck is high, let its keeper pull held back to 0. The slice before the resize, run on the same deck, had dec at 0.9 V 0.1 ns after the same edge, so the capture there had little margin too. The CML-to-CMOS tail is now 4.7 um (36 uA at tt, its power-down foot scaled to match), which took active power at tt to 18.9 mW (clean-clone run of commit 651153d). On the first netlist with only that tail widened, the same sample reaches held = 0.97 V when ck falls, and on the drawn slice the ripple bench at ss_cold reads 1.78 and 2.21 mV on the two seeds with no bracket falling back.

## Late hold-latch capture at ss_cold

With the CML-to-CMOS tail widened, the ripple bench at ss_cold passes, but on the sample where a comparator's decision changes, t can still sit at 0.51 to 0.53 V 0.2 to 0.6 ns after ck falls (comparator 4, seed 1, ripple bench at ss_cold on the slice of commit 651153d), where every other decision is at a logic level. The DC bisections of the calibration at ss_cold stop on the same effect, with t at 0.55 to 0.6 V at the first read after a step that changes the decision, both on the slice before its first latch's resize and on the present slice. A decision that L2 takes at the end of its phase reaches dec only as ck rises, so the hold latch starts its hold phase before held has settled. The encoder samples t on the falling ckd edge, 0.12 to 0.21 ns after ck at the slices, inside that window. Every conversion row passes at ss_cold, because such a sample lies at the thermometer edge, where a wrong bit costs at most the one code step that the input is crossing. Not mended. The remedies in view are a faster CML-to-CMOS stage or a hold latch clocked later than ck.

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
The latch is now read 250 ps into regeneration (2.5 time constants at the slowest corner), where the outputs at a bracket are at most 0.27 V, still inside the 0.48 V swing. Re-read from the same records, the clean parity difference fell to 0.4 to 2.9 mV and one bracket in 34 fell back. The shift then reads 3.9 to 5.9 mV, which is inside the limit by less than the estimator's own error, so the row is marginal until the estimator is calibrated against a DC bisection of the same comparator.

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

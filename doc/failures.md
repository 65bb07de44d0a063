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

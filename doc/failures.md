# Design failures

Each note gives the symptom, the cause and the fix.

## Converter runs twenty times slower than planned

The power bench (80 ns of the whole core with the encoder) took 21 minutes of CPU, about 0.1 s per time point.
Three things added up: the print step of 10 ps also became the largest time step, the XSPICE bridges of the encoder made ngspice cut trtol from 7 to 1, and the sparse solver spent more time than the PSP device evaluations on a matrix of about 1,300 devices.
The converter decks now set a largest step of 100 ps, the KLU solver, `xtrtol=7` and trapezoidal integration at reltol 1e-3. A 10-cycle run fell from 251 s to 37 s, and the 152-cycle ramp at tt takes 12 minutes. The offset bench, which judges millivolts, keeps gear integration at reltol 1e-4.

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

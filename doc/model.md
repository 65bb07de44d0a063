# Behavioural model

The model (locfa/model.py) predicts the converter's thresholds, codes and error rate from parameters that block simulations make at the same corner. The model bench (locfa/model_bench.py) runs those block simulations, runs a transistor ramp of the converter with the extracted slice, and holds the model to the ramp's thresholds.

## Equations

Comparator k answers 1 when the input that it sees, plus its noise, lies above its threshold

    T(k) = REFB + k LSB + ladder error(k) + offset(k) + shift(k)

The ladder error comes from the 32 drawn half-segments between the two sensed taps, each with the relative sigma of one slice's half-segment, so that the taps form a bridge pinned at taps 0 and 16. The offset is drawn from a normal distribution with the comparator's offset sigma. Both are zero for the comparison with the nominal transistor ramp. The shift is what one slice shows on the converter's ramp, and it is used only on that ramp (see Agreement).

On a sine the comparator sees VIN through the preamp's first-order response, delayed and scaled alike in every slice, at its own sampling instant, which the clock rail moves by its skew. Noise is added per comparator and sample with the preamp's input-referred sigma. The encoder of the model (locfa/encoder.py) applies the same majority, Gray read-out, UNR and OVR as rtl/locfa_encoder.sv, and "without correction" feeds the raw decisions to the same read-out.

A decision is unresolved when L3 starts its phase below RESOLVE_START = 20 mV, that is when

    |VIN - T(k)| < 20 mV / (g1 g2 g3 exp(T/2 / tau1 + T/2 / tau2))

with T/2 = 1 ns. The model counts every unresolved decision as an error above 1 LSB, since the capture flop may then read anything. For the near-Nyquist sine 0.5 dB below full scale the rate is the sum over the thresholds of twice that window times the sine's density at the threshold.

## Parameters and the block runs

| Parameter | Block run | Deck |
|---|---|---|
| preamp gain and bandwidth, L1 track gain | ac of one slice with ck held low | benches/model_slice.sp |
| input-referred noise | .noise of the same, integrated from 1 MHz to 100 GHz and divided by the gain into L1 (an estimate, since ngspice has no periodic noise analysis) | benches/model_slice.sp |
| tau and gain of L1, L2 and L3 | each latch regenerating in its own phase from two small starts a decade apart | benches/model_slice.sp |
| offset sigma, ladder half-segment sigma | 32 mismatch draws (seeds 1 to 32) of one slice at DC with L1 tracking | benches/model_offset.sp |
| shift on the converter's ramp | one slice on the same ramp (5.6 mV per sample) through 850 ohm at 0.80, 0.96 and 1.12 V, read by the ripple bench's estimator | benches/model_ramp.sp |
| clock skew | the clock block with its estimated rails | benches/clock.sp |

Every run is simulated at the corner that signoff gives, one slice extracted from its layout and the bias core, clock block and PD conditioner as schematics. The 850 ohm source makes VIN move with one slice's kick as it moves with the kicks of all 17 slices through the bench's 50 ohm. The offset draws hold the preamp and L1's track pair and loads, not L1's cross-coupled pair nor any dynamic offset, so they read 1.86 mV at tt where the offset bench, a transient bisection of the whole comparator over 40 seeds, reads about 3 mV.

The resolution level of 20 mV is set in the model rather than measured. A search of the block deck at tt found that L3 starting at 5.9 mV still gives a right t at the earliest capture edge, so the window is about 3.4 times wide. The search did not converge at ss_cold and ff_hot and was removed (Design failures, "Block deck of the model stopped at ss_cold and ff_hot").

## Agreement with the transistor ramp

The model bench runs the ripple bench's clean ramp without mismatch and without the encoder's current proxy, at its slope of 5.6 mV per sample, in two halves side by side (VIN from 0.78 to 0.99 V for comparators 0 to 8 and from 0.93 to 1.14 V for comparators 9 to 16, each after the deck's lead-in). It reads every comparator's threshold on even and odd sampling edges with the ripple bench's estimator and prints the largest distance from the model's thresholds as model.threshold_error_lsb.

The model bench at the three corners in the clean-clone run of commit 651153d (see the README), with the slice extracted:

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| model against the ramp's thresholds | 0.076 LSB | 0.094 LSB | 0.125 LSB | at most 0.15 LSB |
| errors above 1 LSB per sample, near-Nyquist sine | 1.4e-9 | 1.2e-9 | 6.5e-9 | at most 1e-12, stretch |
| unresolved input window | 1.6e-11 V | 1.3e-11 V | 7.4e-11 V | |
| SNDR, worst of 20 offset draws (median) | 24.6 (25.2) dB | 24.6 (25.2) dB | 24.5 (25.2) dB | at least 23 dB, stretch |
| DNL and INL, worst of 20 offset draws | 0.41 and 0.36 LSB | 0.40 and 0.35 LSB | 0.44 and 0.39 LSB | |
| offset sigma, static, 32 draws | 1.91 mV | 1.84 mV | 2.04 mV | |
| input-referred noise, estimate | 184 uV | 155 uV | 240 uV | |
| preamp gain and bandwidth | 3.22, 1.43 GHz | 3.47, 1.42 GHz | 2.92, 1.41 GHz | |
| tau of L1, L2, L3 | 74.3, 122.7, 76.8 ps | 72.1, 123.4, 77.4 ps | 84.1, 129.0, 79.1 ps | |
| gain into L1, L2, L3 | 1.78, 0.56, 0.52 | 1.59, 0.55, 0.49 | 2.11, 0.63, 0.60 | |
| clock skew, middle to far slice | 4.44 ps | 4.42 ps | 4.45 ps | |
| largest shift of one slice on the ramp | 2.09 mV | 2.05 mV | 2.02 mV | |

With the majority correction or without it the error rates are the same. The Monte Carlo part of the figure, 4096 samples for each of 20 draws, found no error above 1 LSB either way, and the unresolved part is the same for both.

In the clean-clone run of commit 94cd06f, before the first latch's resize, the model of the taps alone would have missed the ramp by up to 0.147 LSB at ff_hot without the shift term. The shift of one slice accounted for 0.9 to 1.5 mV of the ramp's 1.1 to 2.9 mV there, and the rest, up to 2.2 mV at the bottom of the range, belonged to the whole converter and was not traced (Design failures, "A static model behind the ramp's thresholds").

The model builds its thresholds from the ladder as drawn, not from the converter's own taps, so that a wiring slip in the core shows as disagreement. The planted fault kelvin_sense_misplaced joins REFB_S to the first ladder node instead of tap 0. The reference loop then holds that node at 0.80 V and pulls the lower taps down by up to 9.7 mV, which every conversion row passes and the model bench reads as 0.42 to 0.60 LSB at the three corners in the clean-clone run.

## Metastability

The error rate misses the stretch row by three orders of magnitude at every corner, with 1.4e-9, 1.2e-9 and 6.5e-9 at tt, ss_cold and ff_hot. Before the first latch was resized for the crossings it read 1.8e-8, 1.6e-8 and 4.7e-8 (clean-clone run of commit 94cd06f), and three attempts were made at tt on that slice, outside CI, each with the block deck (benches/model_slice.sp) on the netlist of a model bench run with the extracted slice. The edited netlists and the hold-latch deck were scratch copies and are not kept.

| Attempt, slice before the first latch's resize | What was run | Error rate at tt |
|---|---|---|
| none, as the model bench printed it | | 1.8e-8 |
| 1. resolution level measured | a search of the block deck found that L3 starting at 5.9 mV still gives a right t at the earliest capture edge, against the model's 20 mV | 5.3e-9 |
| 2. the hold latch's regeneration counted | held started either side of its balance point with ck low. A difference grows 3.9 times from 0.1 to 0.4 ns, a time constant of 219 ps. The encoder captures at most 0.53 ns after the hold latch closes (ckd 0.12 to 0.21 ns behind ck, clock tree 0.17 to 0.40 ns, less a setup time of 0.08 ns at the fast library), so the window narrows by at most 11 times. | 4.8e-10 with attempt 1 |
| 3. faster L1 and L2 | both tails, their clock and PD switches doubled and their loads halved to keep the swing. tau1 fell from 92.9 to 72.5 ps and tau2 from 122.6 to 109.1 ps, gains 1.53, 0.73 and 0.47. The 17 slices would draw about 4.9 mW more (240 uA each from 1.2 V, not simulated). | 3.7e-10 alone, 9.8e-12 with attempts 1 and 2 |

The resize that the crossings needed is close to the L1 half of attempt 3. It took tau1 at tt to 74.3 ps and the printed rate to 1.4e-9. With L2 alone doubled in attempt 3, tau2 fell only to 108.3 ps. The deck flagged the L2 runs of that attempt for starts of 15 and 20 mV, above its small-signal limit of 10 mV, but its two starts gave the same tau within 0.1%.

A CML latch regenerates with tau = C / (gm - 1/R), and with the swing I R held near 0.4 V by the latch budget, more tail current raises gm and 1/R alike. The plan counted 2.6 ns of regeneration, but L3's half cycle goes to the CML-to-CMOS stage and the hold latch, so only L1 and L2 regenerate for a full half cycle each. From 1.4e-9 at tt, 1e-12 with the model's 20 mV needs 1/tau1 + 1/tau2 to rise from 21.6 to about 28.9 per ns. Attempts 1 and 2 would divide the rate by about 40, to about 4e-11, and the L2 half of attempt 3 by about 3 more, for about 2.4 mW, which brings the active power from 18.9 mW to about 21.3 mW against the limit of 22 mW. These three factors on the present slice are estimates from the attempts on the earlier slice and were not simulated. They leave the rate about ten times above the row. The row is therefore out of reach in this architecture within the power limit, and it stays on the pending list with the printed figures.

## Long records

`make model-record` runs locfa/model_record.py on the parameters that a model bench run saved. On the parameters of the clean-clone run at tt it gave:

| Figure | With the correction | Without |
|---|---|---|
| DNL, median and worst of 200 offset draws | 0.27 and 0.44 LSB | 0.27 and 0.44 LSB |
| INL, median and worst of 200 offset draws | 0.20 and 0.36 LSB | 0.20 and 0.36 LSB |
| SNDR, 65536-point sine, one draw | 25.45 dB | |

The offsets of 1.91 mV sigma never swap two thresholds, so the correction changes nothing here. With the offset bench's 2.19 mV in place of the static draws' figure, the same record gives DNL and INL of 0.50 and 0.41 LSB at worst and 0.31 and 0.23 LSB at the median over 200 draws (model, tt parameters above, run with the sigma replaced).

![model linearity and spectrum](model_tt.png)

## Model against the transistor sine

`make sine` runs the extracted converter at tt without mismatch on a coherent sine of 63 cycles in 128 samples (246.09 MHz, 0.5 dB below full scale) and reads the 128 codes from sample 22 on, all with DATA_VALID high. The codes' own SNDR needs no alignment, and their alignment with VIN is found as the delay from the sampling edge at which VIN's ideal codes match them best. The model's codes are computed for VIN at that delay.

| Figure | Value |
|---|---|
| SNDR of the converter's codes (extracted slice) | 23.95 dB |
| SNDR of VIN's ideal codes at the aperture delay | 25.08 dB |
| SNDR of the model's codes at the same VIN, nominal thresholds and noise | 25.08 dB |
| aperture delay against the ck crossing | -235 ps |
| samples off their ideal code by one, farthest outside its bin | 24 of 128, 0.38 LSB |

The transistor run was made by `signoff sim signoff/locfa.toml sine --corner tt` on the tree of commit 651153d, the commit of the clean-clone run, and read by locfa/sine.py with the model parameters of that run at tt. Before the first latch's resize the same bench gave 24.11 dB, 22 samples off by one and 0.32 LSB, at the same aperture delay.

The converter's aperture delay is 235 ps before the ck crossing at the slices, the preamp's and the first latch's lag behind VIN. With the codes aligned, 24 of the 128 samples differ from the ideal code by one, and the farthest lies 0.38 LSB (7.6 mV) outside its bin. The static model has no such errors. They come at the input's full slew, where the preamps' kick into VIN and the taps and their recovery from overdrive are the likely sources, which were not separated, so the datasheet states the transistor figure beside the model's. 128 points resolve the SNDR only to a few tenths of a dB.

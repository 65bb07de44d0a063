# Threshold calibration

The ripple bench reads every comparator's threshold from a ramp, on even and odd sampling edges apart. The decision t[k] brackets the threshold between two samples of one parity, 5.6 mV apart on the ramp that was calibrated (11.2 mV on the ripple bench's present ramp, see Cost of the ripple bench), and the first latch places it inside that bracket. For each of the two samples the differential output of L1 is followed through its regeneration. It crosses 18% and 55% of the latch's swing at t1 and t2, and while it grows as u exp(t / tau) - c, the imbalance u = (h - l) / (exp(t2 / tau) - exp(t1 / tau)) does not depend on c, the offset of the cross-coupled pair. tau is the median time in which an output that starts below half the lower level doubles from it, over the whole record. The threshold is the zero of u interpolated between the two samples. A bracket across which u does not change sign falls back to its middle, and the ripple bench refuses a sample with more than two such brackets in its three ramps.

The estimator that it replaces read L1 at a fixed 250 ps after the sampling edge. There the outputs of a 5.6 mV bracket are compressed towards the rails, which pulled every estimate towards the middle of its bracket.

## Method

The reference is a DC bisection of VIN on the decision of the same comparator, with the same mismatch draw. Each comparator is bisected in its own ngspice process (benches/bisection.sp) inside one transient. After a 20 ns lead-in the transient is paused every 10 ns with `stop`, the three decisions of the step are read in the hold phase of the hold latch, VIN is moved by `alter` on its source and the run is resumed. Ten steps over the tap's ideal value plus or minus 25.6 mV leave a bracket of 0.05 mV, and each step takes the majority of its three decisions. The threshold is referred to VIN at the sampling edges, as on the ramp, so the preamps' kick through the 50 ohm source is included in both.

Every run of a calibration uses the corner header and seed of one ripple sample and the same netlist order, so all draw the same mismatch. Each prints the ladder taps at t = 0, and the calibration is refused unless they agree within 0.5 uV in every run.

The clean ramp is the ripple deck with alignment 0. A second ramp adds a 3 mV square wave at 250 MHz to VIN, its edges at the falling clock edges, while the recorded VIN leaves it out. Its thresholds on even and odd edges must move by -3 mV and +3 mV against the clean ramp.

The first runs, on the slice's schematic, used the converter decks' settings of the time: trapezoidal integration with a 100 ps largest step, KLU, reltol 1e-3 and a truncation tolerance of 7, on a ramp of 2.8 mV per sample. A few comparators were bisected again at reltol 1e-4 to see how far the reference itself moves with the tolerance. The later runs use the ripple deck as CI runs it, on the extracted slice, with gear integration, its ramp of 5.6 mV per sample, the encoder's current proxy and a 1 Tohm shunt at every node, and the bisection deck carries the same proxy and shunt.

## Runs

All runs are of the schematic, made by `make calibration` at tt or by the same command with the options named here, under `signoff sim ... calibration --corner CORNER --samples 2`.

| Run (tt unless named) | Command | Contents |
|---|---|---|
| seed 1 | `python3 -m locfa.calibration benches/ripple.sp benches/bisection.sp --reference 2,8,14`, with the ripple deck as it was before this change as an extra clean ramp | 17 bisections, three again at reltol 1e-4, clean, square and former ramps |
| seed 2 | the same with `--reference 8` and no extra ramp | 17 bisections, comparator 8 again at reltol 1e-4, clean and square ramps |
| ff_hot, seed 1 | the same at ff_hot with no `--reference` and no extra ramp | 17 bisections, clean and square ramps |

The first clean and square ramps of seed 2 ran at reltol 2e-3 and stopped with 'timestep too small'. The clean ramp was taken from a run of the same deck at reltol 1e-3, and the square ramp was repeated with `--only square`.

The later runs are those of `make calibration` on the extracted slice before its first latch was resized (Design failures, "First latch slow at ff, 1.14 V and 105 C"): comparators 0, 2, 5, 8, 11, 14 and 16 of both seeds at tt, ss_cold and ff_hot, 54 ngspice runs and 217 CPU-minutes in 50 minutes with five runs at once. The figure referred to the aperture instant was then read from the same runs with `--analyse-only --aperture 235e-12`. The same command, with `--aperture 235e-12` in its configuration, was then run on the present slice (the design files of commit 651153d): 54 runs and 242 CPU-minutes in 50 minutes.

## Results

Errors are the ramp's threshold less the bisection's, over all 17 comparators and both parities. The former estimator is the fixed reading 250 ps into regeneration, applied to the same records.

| Figure | tt, seed 1 | tt, seed 2 | ff_hot, seed 1 | former, tt, seed 1 | former, tt, seed 2 | former, ff_hot, seed 1 |
|---|---|---|---|---|---|---|
| largest error against the bisection | 0.73 mV | 0.85 mV | 0.90 mV | 3.34 mV | 1.27 mV | 1.23 mV |
| mean error | +0.44 mV | +0.55 mV | +0.60 mV | +0.54 mV | +0.62 mV | +0.58 mV |
| largest departure from the mean error | 0.32 mV | 0.31 mV | 0.30 mV | 2.80 mV | 0.69 mV | 0.66 mV |
| largest clean difference between even and odd thresholds | 0.22 mV | 0.30 mV | 0.35 mV | 2.92 mV | 1.09 mV | 0.90 mV |
| largest error reading back the 3 mV square wave | 0.70 mV | 0.56 mV | 0.68 mV | 3.27 mV | 1.20 mV | 3.03 mV |
| square wave read short, mean over even and over odd edges | 0.27 / 0.21 mV | 0.25 / 0.24 mV | 0.23 / 0.27 mV | 0.21 / 0.39 mV | 0.35 / 0.30 mV | 0.13 / 0.29 mV |
| brackets that fell back to their middle, clean and square | 0 and 0 | 0 and 0 | 0 and 0 | 1 and 0 | 0 and 0 | 0 and 1 |

The reference itself moves little with the tolerance. Bisected again at reltol 1e-4, comparators 2, 8 and 14 of seed 1 moved by +0.11, +0.05 and +0.02 mV, and comparator 8 of seed 2 by +0.31 mV. The ripple deck as it was before this change, with a 40 ns lead-in, gave thresholds within 0.08 mV of the present deck's on seed 1, so the shorter lead-in changes no threshold.

The square wave is read back about 8% short on both parities, both seeds and both corners. The shortfall stays at 0.24 mV whatever the levels at which the latch is timed (from 10% to 25% and from 45% to 60% of the swing), so it is taken to be the comparator's memory of its previous input, about 4% of the 6 mV step between consecutive samples, rather than the estimator's error. It is part of what the comparator does under ripple, and the ripple shift keeps it. With the mean of each parity removed, the square wave's readback errors are at most 0.49 mV at tt and 0.61 mV at ff_hot.

Every error against the bisection has the same sign. The ramp reads 0.44 to 0.60 mV above the DC threshold on average, and each comparator lies within 0.32 mV of that mean. The common part is the same in the clean and the rippled ramps, so it cancels in the ripple shift. The same memory accounts for about 0.11 mV of it on a ramp that rises 2.8 mV per sample, and the rest matches a delay of 0.24 to 0.35 ns between VIN at the clock edge and the comparator's own sampling instant on a ramp of 1.4 mV/ns, which was not measured.

The bound of 0.5 mV is therefore met by the spread of the errors about their mean, by the clean parity difference and at tt by the square wave's readback once the memory is taken out, but not by the largest error against the DC bisection (0.73 to 0.90 mV), nor by the square wave's readback itself (0.56 to 0.70 mV), nor at ff_hot by that readback with the memory taken out (0.61 mV).

### Extracted slice before the first latch's resize, ripple ramp

| Figure | tt, seed 1 | tt, seed 2 | ff_hot, seed 1 | ff_hot, seed 2 |
|---|---|---|---|---|
| largest error against the bisection | 1.00 mV | 1.11 mV | 1.00 mV | 1.00 mV |
| mean error | +0.80 mV | +0.80 mV | +0.74 mV | +0.73 mV |
| largest departure from the mean error | 0.25 mV | 0.31 mV | 0.25 mV | 0.27 mV |
| largest error with VIN referred to 235 ps before the edge | 0.34 mV | 0.46 mV | 0.34 mV | 0.35 mV |
| largest clean difference between even and odd thresholds | 0.27 mV | 0.58 mV | 0.31 mV | 0.32 mV |
| largest error reading back the 3 mV square wave | 0.52 mV | 0.51 mV | 0.38 mV | 0.25 mV |
| brackets that fell back to their middle, clean and square | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |

Every error against the bisection again has the same sign, and the common part grows with the ramp's slope, from +0.44 to +0.60 mV at 2.8 mV per sample to +0.73 to +0.80 mV at 5.6 mV per sample. A comparator decides on VIN as it was somewhat before the clock edge, because the preamp and the first latch's track pair follow VIN with a delay, so on a rising ramp the threshold read at the edge lies above the DC threshold by the slope times that delay. The sine bench measured the converter's aperture delay at 235 ps before the ck crossing at tt (Behavioural model, Model against the transistor sine). With each clean threshold referred to VIN that much earlier, using the ramp's slope over whole clock periods so that the kick at the edges cancels, the largest error falls to 0.34 to 0.46 mV at tt and ff_hot. The ripple bench does not apply this, because its figure is a difference of two ramps of the same slope, in which the lag cancels. The aperture delay was measured only at tt and before the first latch's resize, and it was used unchanged at ff_hot.

### Extracted slice as it is now, ripple ramp

| Figure | tt, seed 1 | tt, seed 2 | ss_cold, seed 2 | ff_hot, seed 1 | ff_hot, seed 2 |
|---|---|---|---|---|---|
| largest error against the bisection | 0.96 mV | 1.12 mV | 1.08 mV | 0.86 mV | 1.03 mV |
| mean error | +0.70 mV | +0.81 mV | +0.83 mV | +0.69 mV | +0.78 mV |
| largest departure from the mean error | 0.36 mV | 0.40 mV | 0.31 mV | 0.21 mV | 0.31 mV |
| largest error with VIN referred to 235 ps before the edge | 0.32 mV | 0.47 mV | 0.42 mV | 0.21 mV | 0.38 mV |
| largest clean difference between even and odd thresholds | 0.42 mV | 0.63 mV | 0.62 mV | 0.30 mV | 0.45 mV |
| largest error reading back the 3 mV square wave | 0.53 mV | 0.82 mV | 0.81 mV | 0.30 mV | 0.56 mV |
| brackets that fell back to their middle, clean and square | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |

Seed 1 at ss_cold stopped with 'a decision between logic levels' (below). On the present slice the errors against the bisection are again all of one sign and within 0.40 mV of a common +0.69 to +0.83 mV, and within 0.47 mV when referred to the aperture instant, but the square wave is read back with errors of up to 0.82 mV, more than on the slice before its resize.

Before the first latch's resize every bisection of both seeds at ss_cold stopped with 'a decision between logic levels'. The bisection deck reads t[k] 0.6 ns into the hold phase of three cycles after each step of VIN, and at ss_cold it found 0.37 to 0.72 V there, in the first cycle after a step that changes the decision and, when VIN is within a fraction of a millivolt of the threshold, in later cycles too. The hold latch has not settled by then (Design failures, "Late hold-latch capture at ss_cold"), and the deck was not changed.

## Cost of the ripple bench

The ripple deck starts its ramp after a lead-in of 12 ns, now 16 ns, instead of 40 ns, because it judges thresholds from t[k] rather than codes with DATA_VALID. Sampling edges before 12 ns are not read (Design failures, "Ripple shift of 16 mV from the first samples at ss_cold"). With three ramps for each of 2 seeds at 3 corners, the ramp bench's slope of 2.8 mV per sample (137 cycles) came to about 230 CPU-minutes for the whole bench, against 150 CPU-minutes allowed. reltol 2e-3, which took 15 to 18% fewer Newton iterations over 30 ns of the core, and a truncation tolerance of 14 both stopped runs with 'timestep too small' and are not used. Fewer saved nodes gave no measurable saving: over 50 ns of the core, 1 and 56 saved nodes took the same iterations and CPU times within 6% of each other. Gear integration, which the extracted slice needs, costs more again.

The ripple ramp therefore rises at twice the ramp bench's slope, 5.6 mV per sample, in 67 cycles, and the parity brackets are 11.2 mV wide. Both slopes were run with the 12 ns lead-in on the extracted slice, with fingers then joined into multi-finger devices, at tt with both ripple seeds, gear integration and a 100 ps largest step (`signoff sim signoff/locfa.toml ripple --corner tt`, and the same with the steeper deck):

| Figure | 2.8 mV per sample | 5.6 mV per sample |
|---|---|---|
| ripple shift, seed 1 / seed 2 | 1.36 / 1.38 mV | 1.34 / 1.44 mV |
| shift with the edges at the falling clock edges, seed 1 / seed 2 | 0.49 / 0.41 mV | 0.37 / 0.31 mV |
| largest clean difference between even and odd thresholds | 0.26 to 0.49 mV | 0.60 to 0.89 mV |
| brackets that fell back to their middle | 0 | 0 |
| wall time of one ramp, six side by side on 8 cores with other runs | 13.8 to 15.5 min | 7.4 to 8.6 min |

Against the slower ramp, the steeper ramp's thresholds lie 0.23 to 0.30 mV higher on average, each within 0.63 mV of that mean, and each comparator's shift differs by at most 0.45 mV. The steeper ramp was not compared with the DC bisection, so its error against the 0.5 mV bound is not known, and the larger parity difference suggests that it is larger than the slower ramp's.

## Limits

The estimator is calibrated at tt and ff_hot on both seeds and at ss_cold on seed 2, on the extracted slice as it is now and before its first latch's resize, and at tt and ff_hot on the schematic before the slice's earlier resize. Read at the clock edge, as the ripple bench reads it, its error against the DC bisection exceeds 0.5 mV everywhere (0.73 to 1.12 mV). Referred to the converter's aperture instant, which the ripple bench does not do, it stays within 0.47 mV. The square wave's readback error reaches 0.82 mV. The case stays in signoff/pending as threshold_calibration. The levels at which the latch is timed are fractions of its measured swing so that they follow the corner.

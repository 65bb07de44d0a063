# Threshold calibration

The ripple bench reads every comparator's threshold from a ramp, on even and odd sampling edges apart. The decision t[k] brackets the threshold between two samples of one parity, 5.6 mV apart, and the first latch places it inside that bracket. For each of the two samples the differential output of L1 is followed through its regeneration. It crosses 18% and 55% of the latch's swing at t1 and t2, and while it grows as u exp(t / tau) - c, the imbalance u = (h - l) / (exp(t2 / tau) - exp(t1 / tau)) does not depend on c, the offset of the cross-coupled pair. tau is the median time in which an output that starts below half the lower level doubles from it, over the whole record. The threshold is the zero of u interpolated between the two samples. A bracket across which u does not change sign falls back to its middle, and the ripple bench refuses a sample with more than two such brackets in its three ramps.

The estimator that it replaces read L1 at a fixed 250 ps after the sampling edge. There the outputs of a 5.6 mV bracket are compressed towards the rails, which pulled every estimate towards the middle of its bracket.

## Method

The reference is a DC bisection of VIN on the decision of the same comparator, with the same mismatch draw. Each comparator is bisected in its own ngspice process (benches/bisection.sp) inside one transient. After a 20 ns lead-in the transient is paused every 10 ns with `stop`, the three decisions of the step are read in the hold phase of the hold latch, VIN is moved by `alter` on its source and the run is resumed. Ten steps over the tap's ideal value plus or minus 25.6 mV leave a bracket of 0.05 mV, and each step takes the majority of its three decisions. The threshold is referred to VIN at the sampling edges, as on the ramp, so the preamps' kick through the 50 ohm source is included in both.

Every run of a calibration uses the corner header and seed of one ripple sample and the same netlist order, so all draw the same mismatch. Each prints the ladder taps at t = 0, and the calibration is refused unless they agree within 0.5 uV in every run.

The clean ramp is the ripple deck with alignment 0. A second ramp adds a 3 mV square wave at 250 MHz to VIN, its edges at the falling clock edges, while the recorded VIN leaves it out. Its thresholds on even and odd edges must move by -3 mV and +3 mV against the clean ramp.

All runs use the converter decks' settings: trapezoidal integration, KLU, reltol 1e-3 and a truncation tolerance of 7. A few comparators are bisected again at reltol 1e-4 to see how far the reference itself moves with the tolerance.

## Runs

All runs are of the schematic at tt, made by `make calibration` or by the same command with the options named here.

| Run | Seed | Command | Contents |
|---|---|---|---|
| seed 2 | 2 | `python3 -m locfa.calibration benches/ripple.sp benches/bisection.sp --reference 8` under `signoff sim ... calibration --corner tt --samples 2` | 17 bisections, comparator 8 again at reltol 1e-4, clean and square ramps |
| seed 1 | 1 | the same with `--reference 2,8,14` and the ripple deck before this change as an extra clean ramp | 17 bisections, three again at reltol 1e-4, clean, square and former ramps |

The square ramp of seed 2 was repeated with `--only square` after the first attempt at reltol 2e-3 stopped with 'timestep too small'.

## Results

Errors are the ramp's threshold less the bisection's, over all 17 comparators and both parities.

| Figure | seed 2 | seed 1 | Former estimator, seed 2 |
|---|---|---|---|
| largest error against the bisection | 0.85 mV | | 1.27 mV |
| mean error | +0.55 mV | | +0.62 mV |
| largest departure from the mean error | 0.31 mV | | 0.69 mV |
| largest clean difference between even and odd thresholds | 0.30 mV | | 1.09 mV |
| largest error reading back the 3 mV square wave | 0.56 mV | | 1.20 mV |
| mean error on even and odd edges, square wave | +0.25 / -0.24 mV | | +0.35 / -0.30 mV |
| brackets that fell back to their middle, clean and square | 0 and 0 | | 0 and 0 |
| bisection at reltol 1e-4 less at 1e-3 | +0.31 mV (comparator 8) | | |

Every error against the bisection has the same sign. The ramp reads 0.55 mV above the DC threshold on average, and each comparator lies within 0.31 mV of that mean. The common part is the same in the clean and the rippled ramps, so it cancels in the ripple shift. Its size matches a delay of about 0.4 ns between VIN at the sampling edge and the comparator's own sampling instant on a ramp of 1.4 mV/ns, and part of it may be the reference's own error at reltol 1e-3.

The square wave is read back 8% short on both parities, whatever the levels at which the latch is timed (the mean errors stay at +0.24 and -0.24 mV for levels from 10% to 25% and from 45% to 60% of the swing), so the shortfall is taken to be the comparator's memory of the previous, opposite input rather than the estimator's. It is part of what the comparator does under ripple, and the ripple shift keeps it.

The bound of 0.5 mV is therefore met by the spread of the errors and by the clean parity difference, but not by the largest absolute error against the DC bisection (0.85 mV) nor, by 0.06 mV, by the square wave's readback.

## Limits

The calibration was run at tt only, on the ripple bench's two seeds. ss_cold and ff_hot were not calibrated, although ff_hot gives the worst ripple shift and the slowest latch. The levels at which the latch is timed are fractions of its measured swing so that they follow the corner, but that was not run.

reltol 2e-3 took 15% fewer Newton iterations than 1e-3 over a 30 ns window of the core, but it stopped two of two ramps with 'timestep too small' (at 31 ns and 148 ns, seed 2), so the ripple bench keeps reltol 1e-3.

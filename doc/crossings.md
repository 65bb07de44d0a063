# Crossings

Each block's shortest bench was run once, outside CI, at the three corners of the locked limits and at three crossings that the specification's ranges allow. The specification's supply range is 1.14 to 1.26 V and its temperature range -20 to 105 C, and the kit's resistor and capacitor corners are independent of its transistor corners.

| Corner | Transistors | AVDD and DVDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_hot | ff | 1.26 V | 105 C | bcs |
| ff_hot_low | ff | 1.14 V | 105 C | bcs |
| ss_bcs_cold | ss | 1.14 V | -20 C | bcs |
| ff_wcs_hot | ff | 1.26 V | 105 C | wcs |

The runs were made by `make crossings`, which runs benches/crossings.toml through `signoff sim`:

```
signoff sim benches/crossings.toml decision bias_block clock pd_block -j 4 --out build/crossings
signoff sim benches/crossings.toml slice --schematic -j 4 --out build/crossings_slice
```

The decision bench (benches/slice_decision.sp) simulates Magic's whole extraction of the slice, as signoff/slice.toml does. The slice bench (benches/slice.sp) probes device operating points and so runs the slice's schematic. Every block is fed from the schematic of locfa_bias. The bias, clock and PD benches run the schematics of those blocks, which have no layout.

## Results

Figures are listed by corner in the order tt, ss_cold, ff_hot, ff_hot_low, ss_bcs_cold, ff_wcs_hot. The decision and slice rows are from runs of `make crossings` on the slice as it is now, with its first latch and CML-to-CMOS tail resized (see First latch), the bias, clock and PD rows from the same command before those changes. Those three blocks did not change with it, and benches/bias_block.sp loads the bias core with stand-in slice legs that do not include the slice's tails.

| Figure | Source | tt | ss_cold | ff_hot | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Bound |
|---|---|---|---|---|---|---|---|---|
| wrong decisions, 2 mV either side of the tap, six cycles | decision, extracted | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| first-latch regeneration time constant | decision, extracted | 75.4 ps | 73.8 ps | 84.4 ps | 101.0 ps | 66.5 ps | 92.1 ps | 110 ps (slice row) |
| bias current into the slice | decision | 40.3 uA | 30.5 uA | 53.1 uA | 46.6 uA | 41.0 uA | 40.8 uA | |
| far slice's tail within 2%, after PD release or supply ramp | bias_block | 12.2 ns | 13.7 ns | 11.2 ns | 7.4 ns | 10.1 ns | 14.2 ns | 20 ns (specification) |
| far slice's bias current | bias_block | 42.1 uA | 32.0 uA | 55.6 uA | 49.0 uA | 44.1 uA | 42.1 uA | |
| bias core current in PD | bias_block | 2.2 nA | 0.03 nA | 268 nA | 254 nA | 0.03 nA | 268 nA | |
| ck and ckb cross error | clock | 1.2 ps | 3.1 ps | 4.0 ps | 3.2 ps | 3.1 ps | 4.0 ps | 10 ps (plan) |
| clock skew, middle to far slice | clock | 4.4 ps | 4.4 ps | 4.5 ps | 4.4 ps | 4.4 ps | 4.5 ps | 10 ps (plan) |
| ck rise time | clock | 143 ps | 181 ps | 115 ps | 130 ps | 181 ps | 115 ps | |
| clock block's AVDD current in PD | clock | 0.02 uA | 0.01 uA | 0.67 uA | 0.61 uA | 0.01 uA | 0.67 uA | |
| shortest conditioned PD pulse | pd_block | 1.57 ns | 2.08 ns | 1.19 ns | 1.30 ns | 1.64 ns | 1.54 ns | 1 ns (plan) |
| PD assertion delay | pd_block | 575 ps | 778 ps | 446 ps | 519 ps | 754 ps | 461 ps | |
| PD conditioner's supply current in PD | pd_block | 18 nA | 13 nA | 334 nA | 305 nA | 13 nA | 334 nA | |

The clock block has no resistors or capacitors of the kit, so its figures at ss_bcs_cold and ff_wcs_hot equal those at ss_cold and ff_hot.

The slice bench (schematic) at the same corners, with the tap at 0.80, 0.96 and 1.12 V where a figure depends on it:

| Figure | tt | ss_cold | ff_hot | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Plan |
|---|---|---|---|---|---|---|---|
| wrong decisions with 20 mV, at each tap | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| preamp gain | 3.47 | 3.81 | 3.06 | 2.82 | 3.39 | 3.35 | 3.5 to 4 |
| preamp bandwidth | 1.79 GHz | 1.78 GHz | 1.76 GHz | 1.82 GHz | 2.33 GHz | 1.38 GHz | 1.5 GHz |
| input pair's margin to saturation at balance, top tap | +107 mV | +148 mV | +30 mV | -63 mV | +173 mV | +1 mV | above 0 |
| same with 20 mV of input, top tap | +58 mV | +95 mV | -16 mV | -96 mV | +124 mV | -43 mV | |
| first-latch swing | 0.45 V | 0.43 V | 0.47 V | 0.41 V | 0.43 V | 0.47 V | 0.3 to 0.5 V |
| second- and third-latch swings | 0.40 / 0.44 V | 0.37 / 0.41 V | 0.43 / 0.48 V | 0.37 / 0.41 V | 0.37 / 0.41 V | 0.43 / 0.48 V | 0.3 to 0.5 V |
| CML-to-CMOS delay | 140 ps | 166 ps | 132 ps | 145 ps | 158 ps | 147 ps | 200 ps at ss_cold |
| first-latch time constant, schematic | 62.2 ps | 58.6 ps | 73.3 ps | 86.8 ps | 53.6 ps | 79.2 ps | 110 ps |

## First latch

Before its resize the first latch regenerated with 125.6 ps at ff_hot_low and 115.2 ps at ff_wcs_hot (decision bench, extracted), above the slice's 110 ps, while it met the bound with 105.0 ps at ff_hot. From ff_hot to ff_hot_low the load stays at 2.88 kohm, but the bias core delivers 12% less current at 1.14 V, so the tail fell from 153 to 134 uA and the cross pair's gm R from 2.32 to 2.13. At ff_wcs_hot the worst-case resistors cut the tail to 125 uA while the load grew to 3.51 kohm. The latch follows tau = C / (gm - 1/R - gds) with about 41 fF on each output of the extraction at every corner, so at ff_hot_low the bound needed gm - 1/R - gds to rise from 0.328 to 0.375 mS.

The first three attempts edited the extracted netlist in place, with the extracted wiring capacitance left as it was. The fourth combined two of them on the same netlist, and the fifth was drawn and extracted. Its figures are those of the slice as it is now, with the CML-to-CMOS tail widened as well, which does not touch the first latch. Time constants are from the decision bench at tt, ff_hot, ff_hot_low and ff_wcs_hot, and every decision was right in every run.

| Attempt | tt | ff_hot | ff_hot_low | ff_wcs_hot | Cost |
|---|---|---|---|---|---|
| as drawn before | 95.1 ps | 105.0 ps | 125.6 ps | 115.2 ps | |
| 1. loads 12% longer (13.44 um) | 89.1 ps | 96.7 ps | 113.5 ps | 106.9 ps | swing 0.50 V at ff_hot |
| 2. tail 30% wider, loads 12 / 1.3 um | 82.2 ps | 93.7 ps | 113.3 ps | 101.1 ps | 39 uA per slice at tt |
| 3. cross pair 40% wider (9.8 um) | 95.5 ps | 104.5 ps | 123.0 ps | 115.8 ps | 9 fF more on each output |
| 4. attempts 2 and 3 together | 81.7 ps | 91.6 ps | 108.6 ps | 100.1 ps | as attempt 2 |
| 5. drawn: tail 1.6 times (23.2 um), PD foot 19.2 um, cross pair 9.8 um, loads 7.5 um | 75.4 ps | 84.4 ps | 101.0 ps | 92.1 ps | 87 uA per slice at tt |

More current through the same cross pair lowers its gm/Id (11.0 to 10.2 /V at ff_hot_low in attempt 2), so the tail alone buys little, and a wider pair alone adds as much capacitance as gm. Together they hold gm/Id while the current rises. Drawn and extracted, attempt 4 gave 116.8 ps at ff_hot_low against 108.6 ps on the edited netlist. The extracted wiring on each output grew by only 0.7 fF, and the rest of that difference was not traced. The drawn slice therefore takes the tail to 1.6 times and scales its power-down foot with it, which alone took ff_hot_low from 100.9 to 95.0 ps with 8 um loads, and the loads to 7.5 um keep the swing below 0.5 V. With the CML-to-CMOS tail widened afterwards (Design failures, "Missed decision at ss_cold after the first latch's resize"), the slice draws 1.69 mA from AVDD at tt with the tap at 0.96 V in the slice bench, against 1.58 mA before both changes, and the first-latch swing stays between 0.41 and 0.47 V.

## Preamp budgets

At ff_hot_low the top comparator's input pair is 63 mV out of saturation at balance and the preamp gain is 2.82. At ff_wcs_hot the pair sits at the edge of saturation and the bandwidth is 1.38 GHz. Every decision with 20 mV of input was still right at every tap. These plan budgets are not rows of the specification.

Three attempts edited the schematic's preamp on the slice before its first latch's resize, which left the preamp as it was (slice bench, schematic):

| Attempt | Gain, tt / ff_hot / ff_hot_low / ff_wcs_hot | Bandwidth | Margin at balance, top tap |
|---|---|---|---|
| as drawn | 3.47 / 3.06 / 2.82 / 3.35 | 1.81 / 1.77 / 1.83 / 1.38 GHz | +107 / +30 / -63 / +1 mV |
| 1. loads 15% shorter | 3.08 / 2.73 / 2.53 / 3.01 | 2.11 / 2.07 / 2.13 / 1.59 GHz | +140 / +66 / -32 / +40 mV |
| 2. input pair twice as wide | 3.95 / 3.43 / 3.11 / 3.69 | 1.21 / 1.20 / 1.23 / 0.94 GHz | +84 / +4 / -85 / -25 mV |
| 3. both | 3.54 / 3.09 / 2.82 / 3.35 | 1.38 / 1.37 / 1.40 / 1.06 GHz | +118 / +39 / -56 / +14 mV |

At ff_hot_low, with the top tap at 1.12 V, the pair's gm/Id is 15.6 /V, Vgs 0.315 V and Vdsat 0.161 V, so its common source sits at 0.805 V and its drain must stay above 0.966 V. The load may then drop at most 0.174 V from the 1.14 V supply, against 0.237 V now. The measured gain is 0.76 of gm R, because the pair's own output conductance and the first latch load it, so a gain of 3.5 within that drop needs a gm/Id of about 27 /V. That lies above the weak-inversion limit of about 24 /V at 105 C, so with an NMOS input pair whose input reaches 1.12 V on a 1.14 V supply the gain and the saturation margin cannot both be met at this crossing. The bandwidth alone can be met at ff_wcs_hot with shorter loads (attempt 1), at the cost of the gain at every corner. The case stays in signoff/pending as crossing_slice_budgets.

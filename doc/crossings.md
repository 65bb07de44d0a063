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

Figures are listed by corner in the order tt, ss_cold, ff_hot, ff_hot_low, ss_bcs_cold, ff_wcs_hot.

| Figure | Source | tt | ss_cold | ff_hot | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Bound |
|---|---|---|---|---|---|---|---|---|
| wrong decisions, 2 mV either side of the tap, six cycles | decision, extracted | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| first-latch regeneration time constant | decision, extracted | 95.1 ps | 93.7 ps | 105.0 ps | 125.6 ps | 83.9 ps | 115.2 ps | 110 ps (slice row) |
| bias current into the slice | decision | 40.3 uA | 30.5 uA | 53.1 uA | 46.6 uA | 40.9 uA | 40.8 uA | |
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
| preamp bandwidth | 1.81 GHz | 1.80 GHz | 1.77 GHz | 1.83 GHz | 2.35 GHz | 1.38 GHz | 1.5 GHz |
| input pair's margin to saturation at balance, top tap | +107 mV | +148 mV | +30 mV | -63 mV | +173 mV | +1 mV | above 0 |
| same with 20 mV of input, top tap | +57 mV | +94 mV | -14 mV | -93 mV | +123 mV | -44 mV | |
| first-latch swing | 0.43 V | 0.39 V | 0.45 V | 0.40 V | 0.39 V | 0.45 V | 0.3 to 0.5 V |
| second- and third-latch swings | 0.40 / 0.44 V | 0.37 / 0.40 V | 0.43 / 0.48 V | 0.37 / 0.41 V | 0.37 / 0.41 V | 0.43 / 0.48 V | 0.3 to 0.5 V |
| CML-to-CMOS delay | 168 ps | 191 ps | 162 ps | 176 ps | 176 ps | 184 ps | 200 ps at ss_cold |
| first-latch time constant, schematic | 78.9 ps | 75.9 ps | 90.3 ps | 106.9 ps | 69.0 ps | 98.2 ps | 110 ps |



## Misses

The first latch regenerates more slowly than the slice's own bound of 110 ps at two crossings, with 125.6 ps at ff_hot_low and 115.2 ps at ff_wcs_hot, where it meets the bound with 105.0 ps at ff_hot. The two crossings differ from ff_hot only by the lower supply and by the worst-case resistors and capacitors, and which part of the latch slows with each was not analysed. Every decision at 2 mV was still right. The slice was not changed for these crossings. They stand in signoff/pending as crossing_l1_regeneration, because a slower first latch raises the error rate that the model's metastability row will judge.

At ff_hot_low the top comparator's input pair is 63 mV out of saturation at balance, and the preamp gain falls to 2.82. That crossing joins the low end of the supply to the fast, hot devices, and which term takes the pair's headroom was not analysed. At ff_wcs_hot, with worst-case resistors and capacitors, the pair sits at the edge of saturation and the preamp bandwidth is 1.38 GHz. Every decision with 20 mV of input was still right at every tap. These plan budgets are not rows of the specification, and they stand in signoff/pending as crossing_slice_budgets.

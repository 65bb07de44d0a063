# LOCFA

LOCFA is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2, built from sg13_lv devices at 1.2 V. It is one sub-converter of the ADC-based receiver of an optical-link chip and sits beside that chip's DSP, so its thresholds are designed to hold while the supplies ripple.

Seventeen comparator slices compare VIN (0.80 to 1.12 V, LSB 20 mV) with the taps of an rppd ladder that runs between Kelvin-sensed references. Each slice has an NMOS preamp with rsil loads and a cascade of three CML latches on alternate clock phases, so that regeneration runs for three half cycles, followed by a CML-to-CMOS stage and a CMOS hold latch. The cascade and the majority correction of the encoder follow "A 400-MHz Input Flash Converter with Error Correction". A constant-gm bias core with power-down feeds every slice, and a SystemVerilog encoder removes bubbles by a majority of three, reads the thermometer out in Gray code, flags UNR and OVR and raises DATA_VALID once codes are good after a power-down. A behavioural model in Python, built from block simulations at each corner, predicts the thresholds, the linearity, the SNDR and the error rate, and the encoder goes through the kit's OpenROAD flow.

```
VIN (50 ohm) --+--> slice 0 ... slice 16 : preamp > L1 > L2 > L3 > CML-to-CMOS > hold latch --> t[16:0]
               |      ladder: R/2 | tap | R/2 in every slice, REFB_F .. REFT_F, midpoint cap_cmim
CLKP, CLKN --> clock : ck, ckb to the slices, ckd to the encoder
PD ----------> PD conditioner : bias core, slice legs and tails, clock gate, encoder clear
t[16:0], ckd --> encoder (SystemVerilog, DVDD) --> CODE[3:0], UNR, OVR, DATA_VALID
```

## Results

The figures below come from the whole run of `signoff run signoff/locfa.toml` within `.ci/run` on a clean clone of commit 651153d on 2026-12-22, which exited 0 after 36.6 minutes on 8 cores (below, the clean-clone run). Every converter bench simulates the comparator slice as extracted from its layout by Magic (capacitances only, reduced by layout/reduce.py) and the bias core, clock block and PD conditioner as their schematics, which have no layout yet, which is why signoff reports the rows as met "on the schematic". The corners are those of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors and capacitors worst case) and ff_hot (ff, 1.26 V, 105 C, best case). The run ends signoff/locfa.toml in SIGNOFF PASS: every binding row is met at every corner it names, and of the two stretch rows the metastability row is missed. The same run ends signoff/slice.toml in SIGNOFF PASS, and all four planted faults are caught. signoff/pending still lists three items of the project's own (see below).

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| ramp: missing codes and flags | 0 | 0 | tt, ss_cold, ff_hot | extracted |
| ramp: reversals | 0 | 0 | tt, ss_cold, ff_hot | extracted |
| ramp: distance from the ideal bin | at most 1 LSB | 0.070 / 0.008 / 0.176 LSB | tt / ss_cold / ff_hot | extracted |
| comparator offset sigma, 40 seeds | at most 5 mV | 2.19 mV | tt | extracted |
| ripple shift, worst of the two alignments run (see the datasheet) and both parities, encoder current proxy on DVDD | at most 6 mV | 1.49 and 1.84 / 1.78 and 2.21 / 1.63 and 1.76 mV | tt / ss_cold / ff_hot, seeds 1 and 2 | extracted |
| wake-up, PD released to DATA_VALID | at most 40 ns | 32.4 to 34.8 ns | worst at ss_cold | extracted |
| codes off by more than 1 LSB while DATA_VALID is high | 0 | 0 | tt, ss_cold, ff_hot | extracted |
| active power from AVDD, REFT and REFB | at most 22 mW | 18.9 mW | tt | extracted |
| AVDD current in PD, clock and VIN running | at most 20 uA | 5.55 uA | ff_hot | extracted |
| far slice tail current within 2% after PD release or supply ramp | at most 20 ns | 11.6 to 13.7 ns | worst at ss_cold | schematic |
| model thresholds against the transistor ramp | at most 0.15 LSB | 0.076 / 0.094 / 0.125 LSB | tt / ss_cold / ff_hot | model against extracted |
| errors above 1 LSB per sample (stretch) | at most 1e-12 | 1.4e-9 / 1.2e-9 / 6.5e-9, missed | tt / ss_cold / ff_hot | model |
| SNDR, near-Nyquist sine, worst of 20 offset draws (stretch) | at least 23 dB | 24.56 / 24.60 / 24.45 dB | tt / ss_cold / ff_hot | model |
| encoder against the model, failed checks | 0 | 0 (2767 cycles, 2723 bound checks) | | RTL |
| unknown outputs after reset in Icarus | 0 | 0 | | RTL |
| worst setup slack, slow library, 5% derate | at least 0 ns | 0.104 ns | | routed encoder |
| worst hold slack, fast library, 5% derate | at least 0 ns | 0.102 ns | | routed encoder |
| router violations | 0 | 0 | | routed encoder |
| encoder DVDD power, random input (stretch, no limit) | | 1.98 mW | typical library | routed encoder |

Of the two alignments run, the larger ripple shift of every sample comes with the supply edges 100 ps before the rising CLKP edge, and no bracket fell back to its middle. The planted faults are caught as follows: startup_disconnected reads 40 ns at every corner against the 20 ns of bias_startup, kelvin_sense_misplaced reads 0.42 to 0.60 LSB against the 0.15 LSB of model_agreement, majority_bypassed gives 1320 failed checks on the logic bench, and short_load fails the slice's LVS.

signoff/pending lists what is still open, and CI prints it: the calibration of the ripple bench's threshold estimator against a DC bisection, whose error read at the clock edge exceeds 0.5 mV (below), the preamp's plan budgets at two crossings of the specification's ranges outside the locked corners, shown out of reach with an NMOS input pair (Crossings of the specification's ranges), and the missed metastability stretch row, shown out of reach within the power limit. No binding row stands there.

The ripple bench reads each comparator's threshold from a ramp, on even and odd sampling edges apart, by timing the first latch's regeneration inside the bracket where the decision flips (see Threshold calibration). Its ramp rises 5.6 mV per sample, twice the ramp bench's slope, to keep the bench within its share of the CI time. Against DC bisections of seven comparators on the extracted slice, on the ripple bench's own ramp at tt and ff_hot with both seeds and at ss_cold with seed 2 (`make calibration`), the estimator reads 0.69 to 0.83 mV high on average and at most 1.12 mV, and reads a 3 mV square wave back within 0.82 mV. The common part is the ramp's slope times the comparators' lag behind VIN, which cancels in the ripple shift, and with VIN referred to the converter's aperture instant the largest error is 0.47 mV. The bisections of seed 1 at ss_cold stopped on a hold-latch output between logic levels (Design failures, "Late hold-latch capture at ss_cold"). The calibration stands in signoff/pending.

The encoder runs in every converter bench as a digital co-simulation that draws no current. In the ripple bench its DVDD charge is carried by a proxy of kit devices (ip/locfa_encoder_proxy.sp), clocked by ckd and sized to the routed encoder's 3.29 pC per cycle, which returns through the shared 0.5 ohm ground. The ripple figures above are taken with that proxy, not with the encoder's own transistors. The other converter benches run without it.

The model, its parameters and its long records are described in doc/model.md, and the macro's figures are gathered in doc/datasheet.md. The model holds every threshold of the transistor ramp within 0.125 LSB. Its error rate misses the stretch row by three orders of magnitude at every corner, because a late decision reaches t only about 1 ns after the third latch passes 20 mV, so that the third latch adds little regeneration. Three attempts at tt, outside CI, on the slice before its first latch's resize took the rate from 1.8e-8 to 9.8e-12. On the present slice the same steps are estimated at about 1.3e-11 with the active power near 21.3 mW, so the row is out of reach in this architecture within the power limit (Behavioural model, Metastability). A transistor run of the extracted converter on a 246 MHz sine at tt, outside CI, gives an SNDR of 24.0 dB on 128 samples against 25.1 dB for ideal codes of the same samples, which is also what the static model gives for them (Behavioural model).

The ramp at tt of the clean-clone run, judged on every code with DATA_VALID high, plotted by locfa/plot.py from that run's table:

![ramp at tt](doc/ramp_tt.png)

Block benches, run by `make crossings` (see Crossings of the specification's ranges for three more corners and the command). The decision bench simulates Magic's whole extraction of the slice, the others schematics:

| Figure | tt | ss_cold | ff_hot | Plan budget |
|---|---|---|---|---|
| first-latch regeneration time constant, decision bench, extracted | 75.4 ps | 73.8 ps | 84.4 ps | 100 ps at tt, 110 ps |
| same, slice bench, schematic | 62.2 ps | 58.6 ps | 73.3 ps | |
| preamp gain | 3.47 | 3.81 | 3.06 | 3.5 to 4 |
| preamp bandwidth | 1.79 GHz | 1.78 GHz | 1.76 GHz | 1.5 GHz |
| top comparator's input pair, margin to saturation at balance | +107 mV | +148 mV | +30 mV | above 0 |
| latch swings, L1 / L2 / L3 | 0.45 / 0.40 / 0.44 V | 0.43 / 0.37 / 0.41 V | 0.47 / 0.43 / 0.48 V | 0.3 to 0.5 V |
| CML-to-CMOS delay | 140 ps | 166 ps | 132 ps | 200 ps at ss_cold |
| ck and ckb cross error | 1.2 ps | 3.1 ps | 4.0 ps | 10 ps |
| clock skew, middle to far slice | 4.4 ps | 4.4 ps | 4.5 ps | 10 ps |
| conditioned PD width for a 50 ps pulse | 1.59 ns | 2.08 ns | 1.23 ns | 1 ns |

The preamp gain misses the plan's 3.5 to 4 at tt (3.47) and ff_hot (3.06). No row of the specification depends on it directly, and the offset row, which it helps, is met.

## Slice layout

The comparator slice is drawn by layout/slice.tcl from the kit's Magic device generators. It measures 176.5 um by 30 um, and slices abut at a pitch of 30 um: each slice carries its two ladder half-segments at its lower and upper edges (lad_lo and lad_hi on metal2), and vin, ck, ckb, pd, pdb, avdd and avss cross it on metal4. The 20 um wide ladder half-segments set the width of the left column, which also holds the bias leg. The preamp pair is drawn common-centroid (AABBBBAA) between two dummy fingers, and the first latch's track and cross pairs as mirrored islands (ABBA) between dummy gate stripes. signoff/slice.toml checks the slice and a stack of three abutted slices (layout/stack.py) for DRC and LVS.

The first latch's tail, power-down switch and clock switches are placed ahead of its pairs, so that its outputs run over the two pairs alone and end at the second latch's track pair, which stands between its two neutralising devices. The pair sources reach the clock switches on straps below the row. The diffusion contacts of both pairs cover the middle 40% of each finger, which keeps the contact columns away from most of the gate and source beside them. l1_p runs on the track above the contact columns and l1_n on a track of its own over their middle, 2.1 um lower. In the cross pair the gate stub shared by the two islands carries l1_p and drops only to l1_p's track, while the l1_n drains beside it drop only to l1_n's track, so the two never run side by side. The outer l1_n stubs stand 1.4 um from the l1_p drains. The loads of all three latches hang from the avdd rail on metal1. Those of L2 and L3 stand just above their output tracks, and those of L1 0.9 um above the top of its cross pair, over gate stubs of their own net. Under the first latch's tracks, the second latch's outputs leave their drains downwards and run below the row to its cross pair. Each first-latch output carries 5.1 to 5.6 fF of extracted wiring, 1.06 fF of it between l1_n and l1_p. The preamp loads are seven straight rsil segments each, because the generator's bent rsil does not pass LVS (Design failures, "Bent rsil loads not extracted").

![slice layout](doc/slice_layout.png)

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong decisions, 2 mV either side of the tap, six cycles, extracted | 0 | 0 | 0 |
| first-latch regeneration time constant, extracted | 75.4 ps | 73.8 ps | 84.4 ps |
| bias current into the slice | 40.3 uA | 30.5 uA | 53.1 uA |

These figures come from benches/slice_decision.sp, the slice alone fed from locfa_bias (its other 16 outputs into diode loads) with the clock through 50 ohm, run by `signoff run signoff/slice.toml` in the clean-clone run. The bias core is simulated as its schematic. The extracted time constant meets the plan's 100 ps at tt and 110 ps at every corner, and signoff/slice.toml holds it to at most 110 ps. It also meets that bound at the crossings of the specification's ranges, with 101.0 ps at worst (Crossings of the specification's ranges). Magic's extraction of the slice holds 119 devices (95 transistors, 24 resistor segments) against 75 in the schematic. The converter benches simulate it as reduced by layout/reduce.py, which writes alike fingers once with a multiplier, joins each preamp load's seven rsil segments into one device, removes the resistor bodies that Magic extracts as loose nets and drops couplings under 0.1 fF. That leaves 75 transistors, 12 resistors and 304 capacitors, with 396 of the extraction's 453 fF. On the decision bench at tt the reduced netlist gives the first latch a time constant of 75.1 ps against 75.4 ps for Magic's whole extraction.

## Crossings of the specification's ranges

Each block's shortest bench was run once more at ff_hot_low (ff, 1.14 V, 105 C), ss_bcs_cold (ss devices with best-case resistors and capacitors, 1.14 V, -20 C) and ff_wcs_hot (ff devices with worst-case resistors and capacitors, 1.26 V, 105 C), outside CI. doc/crossings.md holds the table and the command. Every block works at every crossing, and every decision there was right. The first latch missed the slice's bound of 110 ps at ff_hot_low (125.6 ps) and ff_wcs_hot (115.2 ps) until its tail was made 1.6 times the others, which gives 101.0 and 92.1 ps there. At ff_hot_low the top comparator's input pair is out of saturation at balance and the preamp gain is 2.82, and at ff_wcs_hot the preamp bandwidth is 1.38 GHz. With an NMOS input pair whose input reaches 1.12 V on a 1.14 V supply, the gain and the saturation margin cannot both be met there, and the case stands in signoff/pending.

## Run time

The converter benches integrate with gear at a 50 ps largest step, because trapezoidal integration stopped runs of the extracted slice at every corner (Design failures, "Trapezoidal ringing on the extracted slice"). In the clean-clone run the benches took these run times, summed over their runs:

| Bench | Runs | Run-minutes | Longest run |
|---|---|---|---|
| ripple (three ngspice processes in each run) | 6 | 81.2 | 14.9 min |
| ramp | 3 | 48.9 | 18.2 min |
| wakeup | 3 | 30.0 | 10.4 min |
| model (up to three processes in each run: two halves of the transistor ramp and 37 block runs) | 3 | 16.3 | 5.6 min |
| offset | 40 | 24.1 | 0.8 min |
| power | 1 | 3.7 | 3.7 min |
| startup | 3 | 3.3 | 1.1 min |
| flow | 1 | 1.8 | 1.8 min |
| pd | 1 | 1.0 | 1.0 min |
| logic | 1 | 0.4 | 0.4 min |
| planted fault kelvin_sense_misplaced (model at three corners) | 3 | 9.6 | 3.3 min |
| planted fault startup_disconnected (startup at three corners) | 3 | 2.6 | 0.9 min |
| planted fault majority_bypassed (logic) | 1 | 0.2 | 0.2 min |
| signoff/slice.toml (DRC, LVS, extraction, decision bench, fault) | 3 decision runs | under 1 | about 25 s for the whole configuration |
| whole `.ci/run` | | 36.6 minutes on 8 cores | |

The run-minutes add up to 223, and to at most 224 with the slice's configuration, within the 360 allowed, and the ripple bench's to 81, within its 150. Each ripple and model run counts once although it keeps up to three processes busy, and every run is counted at the wall time from the first file that it wrote to its last, on a machine that held more ngspice processes than cores. The machine's own CPU count over the whole `.ci/run` was not recorded for this run, and the benches other than the model do not record their CPU time, so the table gives run-minutes rather than CPU-minutes. With 8 cores for 36.6 minutes the whole run can have used at most 293 CPU-minutes. The model bench reports its own CPU time: 7.7, 8.3 and 8.0 CPU-minutes at tt, ss_cold and ff_hot, of which its transistor ramp took 6.0, 6.0 and 6.4. The offset bench searches 40 mV in 8 steps of its bisection (to 156 uV), 94 ns of simulated time per seed.

## Using it

The project needs ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, a Python with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, builds the encoder library, runs the ramp at tt (about 15 minutes of one core, with its progress every 16 ns of simulated time), prints each judged code against VIN and writes `build/ramp_tt.png` |
| `make ramp-plot` | writes the committed plot `doc/ramp_tt.png` from the last ramp run, running the ramp first if there is none |
| `make calibration` | compares the ripple bench's threshold estimator with DC bisections of comparators 0, 2, 5, 8, 11, 14 and 16 on both ripple seeds at tt, ss_cold and ff_hot, outside CI (about 240 CPU-minutes, 50 minutes with five runs at once) |
| `make crossings` | runs each block's bench at the locked corners and three crossings of the specification's ranges, outside CI (doc/crossings.md) |
| `make test` | installs the Python packages, builds the encoder library, runs the logic benches and the tests of the measurement code |
| `make layout` | draws the slice with Magic in batch, writes build/layout/locfa_slice.gds and the three-slice stack, extracts the slice and writes the reduced netlist build/layout/locfa_slice.sim.spice |
| `make layout-gds` | writes the slice GDS and the stack only, as the slice's planted fault is built |
| `make layout-png` | writes the slice plot `doc/slice_layout.png` |
| `make model` | runs the model bench at tt (block runs, the transistor ramp and the model's figures, about 10 CPU-minutes on three cores) into build/model |
| `make model-record` | long records of the model from that run: linearity over 200 offset draws and a 65536-point near-Nyquist spectrum, with `build/model_record.png` |
| `make sine` | runs the extracted converter on a coherent near-Nyquist sine at tt (about 20 CPU-minutes) and compares its SNDR with the model's, outside CI (Behavioural model) |
| `make wakeup-plot` | plots the wake-up record at tt of the last `make signoff` run into `build/wakeup_tt.png` |
| `make signoff` | runs `signoff run` on every configuration in signoff/, as CI does |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending, which lists every row, block and fault that is not met or not built yet, each with its reason.

## Files

| Folder | Contents |
|---|---|
| ip/ | SPICE subcircuits: locfa_slice, locfa_bias, locfa_clock, locfa_pd, the analog top locfa_core and the encoder's DVDD current proxy |
| rtl/ | the encoder and its d_cosim wrapper |
| flow/ | the encoder's OpenROAD flow: configuration, constraints, the script that the flow bench runs and its report reader |
| layout/ | the slice's Magic script, the GDS fix for Magic's rppd, the three-slice stack with its schematic, the reduction of the extraction and the plot script |
| benches/ | ngspice decks, one for each row, the block benches and block runs of the model, the bisection deck of the calibration, the sine deck and the crossings configuration |
| tb/ | the encoder's self-checking bench, the vector bench of the logic bench and the reset test |
| locfa/ | the behavioural model and its bench, the encoder's model and the logic bench, and the measurement code: ramp analysis, threshold extraction, ripple parity, offset and wake-up reading, the sine's SNDR, the calibration, and the start of parallel ngspice runs of one mismatch draw |
| tests/ | tests of the model, the measurement code, the flow reports and the reduction, with cases in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| calibration/ | the configuration that `make calibration` runs through `signoff sim`, outside CI |
| doc/ | datasheet, behavioural model, design review, failure notes, threshold calibration, crossings and plots |

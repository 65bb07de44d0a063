# LOCFA

LOCFA is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2, built from sg13_lv devices at 1.2 V. It is one sub-converter of the ADC-based receiver of an optical-link chip and sits beside that chip's DSP, so its thresholds are designed to hold while the supplies ripple.

Seventeen comparator slices compare VIN (0.80 to 1.12 V, LSB 20 mV) with the taps of an rppd ladder that runs between Kelvin-sensed references. Each slice has an NMOS preamp with rsil loads and a cascade of three CML latches on alternate clock phases, so that regeneration runs for three half cycles, followed by a CML-to-CMOS stage and a CMOS hold latch. The cascade and the majority correction of the encoder follow "A 400-MHz Input Flash Converter with Error Correction". A constant-gm bias core with power-down feeds every slice, and a SystemVerilog encoder removes bubbles, flags UNR and OVR and raises DATA_VALID once codes are good after a power-down.

```
VIN (50 ohm) --+--> slice 0 ... slice 16 : preamp > L1 > L2 > L3 > CML-to-CMOS > hold latch --> t[16:0]
               |      ladder: R/2 | tap | R/2 in every slice, REFB_F .. REFT_F, midpoint cap_cmim
CLKP, CLKN --> clock : ck, ckb to the slices, ckd to the encoder
PD ----------> PD conditioner : bias core, slice legs and tails, clock gate, encoder clear
t[16:0], ckd --> encoder (SystemVerilog, DVDD) --> CODE[3:0], UNR, OVR, DATA_VALID
```

## Results

Every figure below is from the schematic with its estimated wire loads, made by `signoff run signoff/locfa.toml` within `.ci/run` on a clean clone, at the corners of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors and capacitors worst case) and ff_hot (ff, 1.26 V, 105 C, best case). That run ends in SIGNOFF OPEN: every row it measures is met, and the rows of the model, logic and flow benches, which are not built yet, stand in signoff/pending.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| ramp: missing codes and flags | 0 | 0 | tt, ss_cold, ff_hot |
| ramp: reversals | 0 | 0 | tt, ss_cold, ff_hot |
| ramp: distance from the ideal bin | at most 1 LSB | 0.098 / 0.087 / 0.115 LSB | tt / ss_cold / ff_hot |
| comparator offset sigma, 40 seeds | at most 5 mV | 4.01 mV | tt |
| ripple shift, worst of both alignments and parities, 2 seeds, without the encoder's switching current | at most 6 mV | 5.86 mV with the former estimator (see below) | worst at ff_hot |
| wake-up, PD released to DATA_VALID | at most 40 ns | 32.3 to 34.5 ns | worst at ss_cold |
| codes off by more than 1 LSB while DATA_VALID is high | 0 | 0 | tt, ss_cold, ff_hot |
| active power from AVDD, REFT and REFB | at most 22 mW | 14.5 mW | tt |
| AVDD current in PD, clock and VIN running | at most 20 uA | 4.67 uA | ff_hot |
| far slice tail current within 2% after PD release or supply ramp | at most 20 ns | 8.4 to 11.7 ns | worst at ss_cold |
| model agreement, metastability, SNDR | | not measured: the model is not built yet | |
| logic bench, reset test, flow timing and routing, DVDD power | | not measured as signoff rows yet | |

The ripple shift is dominated by supply edges just before the sampling edge rather than at the falling clock edges. The figure in the table comes from the former estimator, which read the first latch 250 ps into regeneration and, with a clean supply, still put even and odd thresholds up to 2.9 mV apart. The estimator now times the first latch's regeneration. Calibrated against a DC bisection of all 17 comparators of both ripple seeds at tt and of seed 1 at ff_hot (`make calibration` and the same command at ff_hot, schematic, see Threshold calibration), it puts clean even and odd thresholds at most 0.35 mV apart and every threshold within 0.32 mV of a common offset of 0.44 to 0.60 mV that cancels in the shift. With it the ripple bench reads 3.15 mV at tt and 3.81 mV at ff_hot with the supply edges before the sampling edge, 1.55 and 1.58 mV with them at the falling clock edges, clean parity differences of 0.22 and 0.35 mV and no bracket falling back (the ripple bench's command under `signoff sim`, seed 1 only, schematic). The former estimator reads 6.06 mV from the same ff_hot records. ss_cold and seed 2 were not run with the new estimator.

The encoder's switching current is not simulated yet. The encoder runs in d_cosim and draws no DVDD current, and the proxy of kit cells that is to carry its switched charge waits for the flow's figure, so the ripple row is judged without it.

The wake-up bench now sends its PD pulses 40 ns apart, so that each finds DATA_VALID high. At tt every pulse dropped DATA_VALID, DATA_VALID rose 34.5 ns after the last release and no code was bad (`signoff sim signoff/locfa.toml wakeup --corner tt`, schematic). The table's wake-up figures come from the whole run with the former pulses.

The ramp at tt, judged on every code with DATA_VALID high (`make ramp`, schematic):

![ramp at tt](doc/ramp_tt.png)

Block benches, schematic, run as plain ngspice decks with the kit's corner models (benches/slice.sp, benches/clock.sp, benches/pd_block.sp, benches/bias_block.sp):

| Figure | tt | ss_cold | ff_hot | Plan budget |
|---|---|---|---|---|
| L1 regeneration tau | 71 ps | 64 ps | 85 ps | 100 ps at tt, 110 ps |
| preamp gain, fixed 40 uA reference | 3.66 | 4.22 | 3.08 | 3.5 to 4 |
| preamp bandwidth | 1.60 GHz | 1.60 GHz | 1.55 GHz | 1.5 GHz |
| CML-to-CMOS delay | 178 ps | 203 ps | 176 ps | 200 ps at ss_cold |
| ck and ckb cross error | 1.2 ps | 3.1 ps | 4.0 ps | 10 ps |
| clock skew, middle to far slice | 4.4 ps | 4.4 ps | 4.5 ps | 10 ps |
| conditioned PD width for a 50 ps pulse | 1.59 ns | 2.08 ns | 1.23 ns | 1 ns |

Three plan budgets are missed in the block benches and do not reach a row of the specification: the CML-to-CMOS delay at ss_cold (203 ps against 200 ps), and the preamp gain at ss_cold and ff_hot with a fixed reference current. The constant-gm bias moves ib by -28% and +38% from tt at those corners, which the gain figures above do not include.

## Slice layout

The comparator slice is drawn by layout/slice.tcl from the kit's Magic device generators. It measures 174.7 um by 30 um, and slices abut at a pitch of 30 um: each slice carries its two ladder half-segments at its lower and upper edges (lad_lo and lad_hi on metal2), and vin, ck, ckb, pd, pdb, avdd and avss cross it on metal4. The 20 um wide ladder half-segments set the width of the left column, which also holds the bias leg. The preamp pair is drawn common-centroid (AABBBBAA) between two dummy fingers, and the first latch's track and cross pairs as mirrored islands (ABBA) between dummy gate stripes. signoff/slice.toml checks the slice and a stack of three abutted slices (layout/stack.py) for DRC and LVS.

The first latch's tail, power-down switch and clock switches are placed ahead of its pairs, so that its outputs run over the two pairs alone and end at the second latch's track pair, which stands between its two neutralising devices. The pair sources reach the clock switches on straps below the row. The diffusion contacts of both pairs cover the middle 40% of each finger, which keeps the contact columns away from most of the gate and source beside them. l1_p runs on the track above the contact columns and l1_n on a track of its own over their middle, 2.1 um lower. In the cross pair the gate stub shared by the two islands carries l1_p and drops only to l1_p's track, while the l1_n drains beside it drop only to l1_n's track, so the two never run side by side. The outer l1_n stubs stand 1.4 um from the l1_p drains. The loads of all three latches stand just above their output tracks and hang from the avdd rail on metal1, the first latch's over gate stubs of their own net. Under the first latch's tracks, the second latch's outputs leave their drains downwards and run below the row to its cross pair. Each first-latch output carries 4.8 to 4.9 fF of extracted wiring, 1.05 fF of it between l1_n and l1_p. The preamp loads are seven straight rsil segments each, because the generator's bent rsil does not pass LVS (Design failures, "Bent rsil loads not extracted").

![slice layout](doc/slice_layout.png)

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong decisions, 2 mV either side of the tap, six cycles | 0 | 0 | 0 |
| wrong decisions, 0.5 mV either side of the tap | 0 | 0 | 0 |
| first-latch regeneration time constant, extracted | 98.9 ps | 100.4 ps | 106.0 ps |
| same, schematic | 82.4 ps | 81.6 ps | 91.6 ps |
| bias current into the slice, in the extracted runs | 38.3 uA | 27.5 uA | 52.6 uA |

These figures come from benches/slice_decision.sp, the slice alone fed from locfa_bias (its other 16 outputs into diode loads) with the clock through 50 ohm, run by `signoff run signoff/slice.toml` (2 mV and time constant rows) and `signoff sim signoff/slice.toml decision --corner C` with `--at small=0.5m` or `--schematic`. The bias core is simulated as its schematic in every case. The extracted time constant meets the plan's 100 ps at tt and 110 ps at every corner, and signoff/slice.toml holds it to at most 110 ps. Note that the bias core gives the slice 38.3 uA at tt, 4% below the planned 40 uA, so the tt figure is taken at a little less tail current than planned. Magic's extraction of the slice holds 116 devices (92 transistors, 24 resistor segments) against 75 in the schematic. The converter benches simulate it as reduced by layout/reduce.py, with 88 devices (64 multi-finger transistors and the 24 segments) and 329 wiring capacitors.

## Run time

The core, about 1,450 devices with the encoder in d_cosim, takes 4.8 s per clock cycle at tt on one thread (47.6 s for the 10-cycle `cycles` bench, `signoff sim signoff/locfa.toml cycles --corner tt`). A 152-cycle ramp takes 12 minutes alone. The longest run is the ripple bench, whose three ramps run as three single-thread processes side by side. Its ramps now start after a 12 ns lead-in and take 137 cycles, 12.7 CPU-minutes each at tt against 13.6 before, measured while the calibration's other runs shared the machine. That puts the bench at about 230 CPU-minutes in a whole run, above its budget of 150. The whole `signoff run` took 43 minutes on 8 cores (337 CPU-minutes). That `.ci/run` on a clean clone, with the tests and the encoder build, took 46 minutes.

## Using it

The project needs ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, a Python with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, builds the encoder library, runs the ramp at tt (12 to 16 minutes, with its progress every 16 ns of simulated time), prints each judged code against VIN and writes `build/ramp_tt.png` |
| `make ramp-plot` | writes the committed plot `doc/ramp_tt.png` from the last ramp run, running the ramp first if there is none |
| `make calibration` | compares the ripple bench's threshold estimator with DC bisections of all 17 comparators at tt, on both ripple seeds, outside CI (about 280 CPU-minutes, 95 minutes on three cores) |
| `make test` | installs the Python packages, builds the encoder library, runs the logic benches and the tests of the measurement code |
| `make layout` | draws the slice with Magic in batch, writes build/layout/locfa_slice.gds and the three-slice stack, extracts the slice and writes the reduced netlist build/layout/locfa_slice.sim.spice |
| `make layout-gds` | writes the slice GDS and the stack only, as the slice's planted fault is built |
| `make layout-png` | writes the slice plot `doc/slice_layout.png` |
| `make signoff` | runs `signoff run` on every configuration in signoff/, as CI does |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending, which lists every row, block and fault that is not met or not built yet, each with its reason.

## Files

| Folder | Contents |
|---|---|
| ip/ | SPICE subcircuits: locfa_slice, locfa_bias, locfa_clock, locfa_pd and the analog top locfa_core |
| rtl/ | the encoder and its d_cosim wrapper |
| layout/ | the slice's Magic script, the GDS fix for Magic's rppd, the three-slice stack with its schematic, and the plot script |
| benches/ | ngspice decks, one for each row, the block benches and the bisection deck of the calibration |
| tb/ | the encoder's self-checking bench and its reset test |
| locfa/ | measurement code: ramp analysis, threshold extraction, ripple parity, offset and wake-up reading, the calibration, and the start of parallel ngspice runs of one mismatch draw |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| calibration/ | the configuration that `make calibration` runs through `signoff sim`, outside CI |
| doc/ | design review, failure notes, threshold calibration and plots |

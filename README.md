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

RESULTS_TABLE

## Using it

The project needs ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, builds the encoder library, runs the ramp at tt, prints each judged code against VIN and writes `doc/ramp_tt.png` |
| `make test` | installs the Python packages, builds the encoder library, runs the logic benches and the tests of the measurement code |
| `make signoff` | runs `signoff run` on every configuration in signoff/, as CI does |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending, which lists every row, block and fault that is not met or not built yet, each with its reason.

## Files

| Folder | Contents |
|---|---|
| ip/ | SPICE subcircuits: locfa_slice, locfa_bias, locfa_clock, locfa_pd and the analog top locfa_core |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks, one for each row, and the block benches |
| tb/ | the encoder's self-checking bench and its reset test |
| locfa/ | measurement code: ramp analysis, threshold extraction, ripple parity, offset and wake-up reading |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes and plots |

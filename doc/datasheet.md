# LOCFA datasheet

LOCFA is a 4-bit, 500 MS/s flash analog-to-digital converter hard macro for IHP SG13G2, built from sg13_lv devices at 1.2 V. It is one sub-converter of the ADC-based receiver of an optical-link chip and sits beside that chip's DSP, so its thresholds are designed to hold while the supplies ripple. It has a power-down input and a DATA_VALID output that stays low from power-down until the codes are good.

## Description

Seventeen comparator slices compare VIN with the taps of an rppd ladder that runs between Kelvin-sensed references, T(k) = REFB + k LSB for k = 0 to 16, with REFB = 0.80 V, REFT = 1.12 V and LSB = 20 mV. Each slice has an NMOS preamp with rsil loads and three CML latches on alternate clock phases, so that regeneration runs for three half cycles, followed by a CML-to-CMOS stage and a CMOS hold latch. A constant-gm bias core with a start-up circuit feeds every slice. A clock block turns the differential clock into ck and ckb for the slices and ckd for the encoder, and a PD conditioner (Schmitt input and pulse stretcher) drives every power-down consumer. The encoder, in SystemVerilog, applies a majority correction to the thermometer code, reads it out in Gray code, flags UNR and OVR and raises DATA_VALID once the codes are good.

```
VIN (50 ohm) --+--> slice 0 ... slice 16 : preamp > L1 > L2 > L3 > CML-to-CMOS > hold latch --> t[16:0]
               |      ladder: R/2 | tap | R/2 in every slice, REFB_F .. REFT_F, midpoint cap_cmim
CLKP, CLKN --> clock : ck, ckb to the slices, ckd to the encoder
PD ----------> PD conditioner : bias core, slice legs and tails, clock gate, encoder clear
t[16:0], ckd --> encoder (DVDD) --> CODE[3:0], UNR, OVR, DATA_VALID
```

VIN is sampled at the rising edge of ck. The extended code e = floor((VIN - REFB) / LSB), limited to -1 and 16, is the ideal transfer: CODE is e limited to 0 and 15, UNR is e = -1 and OVR is e = 16. CODE, UNR and OVR of the sample taken at rising edge n change after the falling ckd edge n + 2.5, a latency of 2.5 cycles plus the encoder's clock-to-output delay.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | in | 0.78 to 1.14 V | input, driven through 50 ohm |
| REFT_F, REFT_S | in | 1.12 V | ladder top, force and sense |
| REFB_F, REFB_S | in | 0.80 V | ladder bottom, force and sense |
| CLKP, CLKN | in | 0 to 1.2 V | complementary 500 MHz clock, 60 ps edges, each through 50 ohm |
| PD | in | DVDD | power-down, active high, asynchronous, any pulse width. PD must be held high while AVDD and DVDD come up, because DATA_VALID and the codes are undefined until PD has been high once |
| CODE[3:0] | out | DVDD | output code, registered |
| UNR, OVR | out | DVDD | input below REFB, input above REFT, registered |
| DATA_VALID | out | DVDD | codes are good, registered |
| AVDD, DVDD | supply | 1.14 to 1.26 V | analog and logic supplies |
| AVSS, DVSS | ground | | joined at the board, 0.5 ohm to board ground in every bench |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD, DVDD | 1.14 | 1.20 | 1.26 | V |
| temperature | -20 | 27 | 105 | C |
| sampling rate | | 500 | | MS/s |
| VIN, full scale | 0.80 | | 1.12 | V |
| REFB, REFT (sense) | | 0.80, 1.12 | | V |
| supply ripple on AVDD, 250 MHz square wave | | | 50 | mVpp |
| load on each output | | 20 | | fF |

The benches run three corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors and capacitors worst case) and ff_hot (ff, 1.26 V, 105 C, best case).

## Electrical characteristics

Every figure names its source: extracted (the converter with its comparator slices extracted from the layout, the bias core, clock block and PD conditioner as schematics), schematic, model, RTL or routed encoder. "Clean-clone run" is the CI run of commit 651153d described in the README. Min and max are over the three corners unless the row says otherwise, and typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|---|
| resolution | CODE, with UNR and OVR | | 4 | | bit | |
| sampling rate | | | 500 | | MS/s | |
| latency | rising ck edge to CODE | | 2.5 | | cycles | RTL and every converter bench |
| missing codes and flags, reversals | 128-cycle ramp, 0.78 to 1.14 V | | 0 | 0 | | extracted, clean-clone run |
| distance of a code from its ideal bin | same ramp | 0.008 | 0.070 | 0.176 | LSB | extracted, clean-clone run |
| comparator offset sigma | 40 mismatch seeds, DC bisection | | 2.19 | | mV | extracted, clean-clone run, tt |
| threshold shift under supply ripple | 50 mVpp, 250 MHz square wave on AVDD with its edges at the falling clock edges or 100 ps before the rising CLKP edge, 2 mismatch seeds, encoder current proxy on DVDD. Edges just ahead of the aperture instant move the top comparator further and are not covered by this figure | 1.49 | 1.84 | 2.21 | mV | extracted, clean-clone run |
| wake-up time | PD released to DATA_VALID high, codes within 1 LSB after it | 32.4 | 34.6 | 34.8 | ns | extracted, clean-clone run |
| active power | AVDD, REFT and REFB, near mid-scale | | 18.9 | | mW | extracted, clean-clone run, tt |
| power-down current | AVDD, clock and VIN running | | | 5.55 | uA | extracted, clean-clone run, ff_hot |
| bias start-up | far slice's tail within 2%, after PD release or supply ramp | 11.6 | 12.2 | 13.7 | ns | schematic, clean-clone run |
| first-latch regeneration time constant | slice alone, fed from the bias core | 73.8 | 75.4 | 84.4 | ps | Magic's extraction, clean-clone run of signoff/slice.toml |
| input-referred noise | preamp and first latch, .noise (estimate) | 155 | 184 | 240 | uV rms | extracted, model bench, clean-clone run |
| DNL, INL | 200 offset draws of 1.91 mV sigma, worst draw | | | 0.44, 0.36 | LSB | model, `make model-record` on the clean-clone run's tt parameters |
| SNDR | near-Nyquist sine 0.5 dB below full scale, worst of 20 offset draws | 24.45 | 24.56 | 24.60 | dB | model, clean-clone run |
| SNDR | 246 MHz sine 0.5 dB below full scale, 128 samples, no mismatch | | 24.0 | | dB | extracted, the sine bench at tt (`make sine`) |
| aperture delay | against the ck crossing at the slices | | -235 | | ps | extracted, the sine bench at tt (`make sine`) |
| errors above 1 LSB | per sample, near-Nyquist sine, every unresolved decision counted | 1.2e-9 | 1.4e-9 | 6.5e-9 | | model, clean-clone run |
| model against the transistor ramp | threshold distance, both parities | 0.076 | 0.076 | 0.125 | LSB | model against extracted, clean-clone run |
| encoder DVDD power | random input, typical library | | 1.98 | | mW | routed encoder, clean-clone run |
| encoder switched charge | per ckd cycle, the same | | 3.29 | | pC | routed encoder, clean-clone run |
| encoder setup and hold slack | slow and fast libraries, 5% derate | 0.104, 0.102 | | | ns | routed encoder, clean-clone run |

The encoder runs in the converter benches as a digital co-simulation that draws no current. Its DVDD charge is present in the ripple bench only, through a proxy of kit devices clocked by ckd and sized to the routed encoder's 3.29 pC per cycle (3.30, 3.37 and 3.19 pC at tt, ss and ff on benches/encoder_proxy.sp). The ripple figure above is taken with that proxy, not with the encoder's own transistors.

The model's offset sigma comes from static draws of the preamp and the first latch's track stage, and reads 1.91 mV where the offset bench reads 2.19 mV. With 2.19 mV the model gives DNL and INL of 0.50 and 0.41 LSB at worst over 200 draws (Behavioural model). The model's SNDR holds no dynamic error at the input's full slew, where the transistor run of the extracted converter reads 24.0 dB against 25.1 dB for ideal codes of the same samples, so both figures are given. The error rate misses the specification's stretch row of 1e-12 at every corner (Behavioural model).

## Encoder

The encoder samples t[16:0] on the falling edge of ckd, while the hold latches hold it. With t(-1) = 1 and t(17) = 0 the corrected bit is c(k) = t(k-1) t(k) + t(k) t(k+1) + t(k-1) t(k+1). The Gray bits are G3 = c(8), G2 = c(4) and not c(12), G1 = c(2) and not c(6), or c(10) and not c(14), and G0 = c(1) and not c(3), or c(5) and not c(7), or c(9) and not c(11), or c(13) and not c(15). CODE is their binary value, UNR is not c(0) and OVR is c(16). A single bubble of any depth is removed, a stuck comparator costs exactly one code, two swapped thresholds keep the output monotonic, and two wrong comparators within three places of the thermometer edge move the code by no more than the farther one's distance from the edge.

PD clears every register asynchronously, which sets CODE, UNR, OVR and DATA_VALID low. Its release passes through a two-stage synchroniser on ckd, and a counter then holds DATA_VALID low for 14 more cycles, so that it rises on the 16th falling ckd edge after the release.

## Plots

The ramp at tt of the clean-clone run, each code with DATA_VALID high against VIN at its sampling edge (extracted):

![ramp at tt](ramp_tt.png)

DNL and INL of one offset draw and the spectrum of a 65536-point near-Nyquist sine, from the model with the parameters of the clean-clone run at tt (`make model-record`, model):

![model linearity and spectrum](model_tt.png)

The wake-up bench at tt of the clean-clone run: PD released at 0 ns, pulses of 50, 120 and 300 ps at 40, 80 and 120 ns, and a 20 ns PD released at 180 ns, during a slow ramp (extracted). The output is shown also while DATA_VALID is low, when it is not to be used:

![wake-up at tt](wakeup_tt.png)

The comparator slice as drawn by layout/slice.tcl, 176.5 um by 30 um:

![slice layout](slice_layout.png)

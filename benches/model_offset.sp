locfa comparator static offset, first latch tracking

.param vcm=0.96

* supplies, pd released
vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* ladder segment at mid-scale, 20 mv across the slice
vlad_lo lad_lo 0 {vcm - 0.01}
vlad_hi lad_hi 0 {vcm + 0.01}
vcm vin_cm 0 {vcm}
vdiff vin vin_cm 0

* clock held low, so that l1 tracks the preamp
vck ck 0 0
vckb ckb 0 {vdd}

* bias core, its other outputs into diode loads
xbias pd pdb ib ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss locfa_bias
.subckt diode_load ib avss
xdiode ib ib avss avss sg13_lv_nmos w=6u l=0.25u
.ends diode_load
xload1 ib1 avss diode_load
xload2 ib2 avss diode_load
xload3 ib3 avss diode_load
xload4 ib4 avss diode_load
xload5 ib5 avss diode_load
xload6 ib6 avss diode_load
xload7 ib7 avss diode_load
xload8 ib8 avss diode_load
xload9 ib9 avss diode_load
xload10 ib10 avss diode_load
xload11 ib11 avss diode_load
xload12 ib12 avss diode_load
xload13 ib13 avss diode_load
xload14 ib14 avss diode_load
xload15 ib15 avss diode_load
xload16 ib16 avss diode_load

xdut vin tap lad_lo lad_hi ib ck ckb pd pdb t avdd avss locfa_slice
ct t 0 25f

.control
set num_threads=1

* the first latch's output crosses zero where vin meets the comparator's static
* threshold, for the mismatch that the header's seed draws
dc vdiff -0.03 0.03 0.25m
let l1 = v(xdut.l1_p) - v(xdut.l1_n)
let above_tap = v(vin) - v(tap)
meas dc crossing find above_tap when l1=0 cross=1
let offset_uv = 1e6 * crossing
echo "static_offset_uv = $&offset_uv"

* the tap against the middle of its segment, from the half-segments' own mismatch
meas dc vtap find v(tap) at=0
meas dc vmiddle find v(vin_cm) at=0
let ladder_uv = 1e6 * (vtap - vmiddle)
echo "ladder_error_uv = $&ladder_uv"
.endc
.end

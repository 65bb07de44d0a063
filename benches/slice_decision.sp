locfa_slice decisions at 2 mV either side of the tap, and first-latch regeneration
.include $ROOT/ip/locfa_bias.sp
.include $ROOT/ip/locfa_slice.sp

.param period=2n vref=0.96 small=2m tiny=0.3m switch=17.53n
.options method=gear reltol=1e-4

xdut vin tap lad_lo lad_hi ib ck ckb pd pdb t avdd avss locfa_slice

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* bias core as in the converter, its other outputs into diode loads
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

* power-down released
vpd pd_source 0 0
vpdb pdb_source 0 {vdd}
rpd pd_source pd 100
rpdb pdb_source pdb 100

* clock, 60 ps edges through 50 ohm, rising edges at 0.53 ns + k period
vck ck_source 0 pulse(0 {vdd} 0.5n 60p 60p {period/2 - 60p} {period})
vckb ckb_source 0 pulse({vdd} 0 0.5n 60p 60p {period/2 - 60p} {period})
rck ck_source ck 50
rckb ckb_source ckb 50

* input through 50 ohm, small either side of the tap, the sign changing at
* every falling clock edge; tiny for the last edge, so that the first latch
* starts its regeneration from a few mV
bvin vin_wave 0 v = {vref}
+ + ({small} + ({tiny} - {small}) * 0.5 * (1 + tanh((time - {switch}) / 20p)))
+ * tanh(20 * sin(pi * (time - 1.53n) / {period}))
rvin vin_wave vin 50

* ladder ends through 750 ohm, so the tap sees about 400 ohm
vlad_lo lad_lo_source 0 {vref - 0.16}
vlad_hi lad_hi_source 0 {vref + 0.16}
rlad_lo lad_lo_source lad_lo 750
rlad_hi lad_hi_source lad_hi 750

* encoder input and its wire
ct t 0 25f

.control
set num_threads=1
set noaskquit
let period = 2n
let vref = 0.96
let edge0 = 0.53n
let step = 5p
let first = 3
let last = 8
let stop = edge0 + (last + 2) * period
save v(vin_wave) v(t) v(avdd) v(xdut.l1_p) v(xdut.l1_n) @n.xbias.xout0.nsg13_lv_pmos[ids]
tran $&step $&stop

* bias current into the slice over the decisions
let from = edge0 + first * period
let to = edge0 + (last + 1) * period
meas tran ib_average avg @n.xbias.xout0.nsg13_lv_pmos[ids] from=$&from to=$&to
let value = 1e6 * abs(ib_average)
echo "ib_ua = $&value"

let vdd = v(avdd)[0]
set vdd_value = $&vdd

* the sample of edge n is read from t 100 ps before edge n + 2
linearize v(vin_wave) v(t) v(xdut.l1_p) v(xdut.l1_n)
let errors = 0
let n = first
while n le last
  let sample = floor((edge0 + n * period) / step + 0.5)
  let check = floor((edge0 + (n + 2) * period - 100p) / step + 0.5)
  let want = v(vin_wave)[sample] gt vref
  let got = v(t)[check] gt $vdd_value / 2
  if want ne got
    let errors = errors + 1
  end
  let n = n + 1
end
echo "decision_errors = $&errors"

* regeneration after the next edge, from 20 mV to 80 mV apart
let edge = edge0 + (last + 1) * period
let l1_size = abs(v(xdut.l1_p) - v(xdut.l1_n))
meas tran grow_small when l1_size=20m rise=1 from=$&edge
meas tran grow_large when l1_size=80m rise=1 from=$&edge
let value = 1e12 * (grow_large - grow_small) / ln(4)
echo "l1_tau_ps = $&value"
.endc

.end

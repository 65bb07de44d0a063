locfa ramp under a 50 mvpp 250 mhz square wave on avdd
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

* 1 tohm from every node to ground. With the encoder's current proxy one ramp at
* ss_cold stopped at 81 ns with 'timestep too small', and with this it ran through.
.options rshunt=1e12

* the encoder's dvdd charge per cycle, a proxy of kit devices sized to the routed
* encoder, returned through the shared bench ground
.include $ROOT/ip/locfa_encoder_proxy.sp
xencoder_proxy ckd dvdd avss locfa_encoder_proxy

* alignment 0 is the clean ramp. Alignment 1 puts the ripple edges at the falling
* clock edges (even ns), alignment 2 puts them 100 ps before the rising sampling
* edges (odd ns).
.param alignment=0
.param ripple={alignment > 0 ? 0.025 : 0}
.param ripple_delay={alignment == 2 ? 0.875n : 1.975n}
vavdd avdd 0 pulse({vdd - ripple} {vdd + ripple} {ripple_delay} 50p 50p 1.95n 4n)

* twice the ramp bench's slope, 5.6 mv per sample, to keep the bench within its
* share of the ci time. Thresholds are read from t[k], so the ramp need not wait for
* data_valid. Samples before 12 ns are not read, because the first decisions after
* pd release are not yet the comparators' own at ss_cold.
vvin vin_ramp 0 pwl(0 0.78 16n 0.78 144n 1.14)

* a known square wave on vin, which the calibration reads back and which is zero
* here. Its edges are the falling clock edges, so that it adds no breakpoint.
.param square=0
vsquare vin_src vin_ramp pulse({-square} {square} {period - 30p} 60p 60p {period - 60p} {2 * period})

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
save v(refb_s) v(x1.tap1) v(x1.tap2) v(x1.tap3) v(x1.tap5) v(x1.tap6) v(x1.tap7) v(x1.tap9) v(x1.tap10) v(x1.tap11) v(x1.tap13) v(x1.tap14) v(x1.tap15) v(reft_s) v(x1.tap4) v(x1.tap8) v(x1.tap12) v(vin) v(vin_src) v(vin_ramp) v(x1.ck) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(x1.xslice0.l1_p) v(x1.xslice0.l1_n) v(x1.xslice1.l1_p) v(x1.xslice1.l1_n) v(x1.xslice2.l1_p) v(x1.xslice2.l1_n) v(x1.xslice3.l1_p) v(x1.xslice3.l1_n) v(x1.xslice4.l1_p) v(x1.xslice4.l1_n) v(x1.xslice5.l1_p) v(x1.xslice5.l1_n) v(x1.xslice6.l1_p) v(x1.xslice6.l1_n) v(x1.xslice7.l1_p) v(x1.xslice7.l1_n) v(x1.xslice8.l1_p) v(x1.xslice8.l1_n) v(x1.xslice9.l1_p) v(x1.xslice9.l1_n) v(x1.xslice10.l1_p) v(x1.xslice10.l1_n) v(x1.xslice11.l1_p) v(x1.xslice11.l1_n) v(x1.xslice12.l1_p) v(x1.xslice12.l1_n) v(x1.xslice13.l1_p) v(x1.xslice13.l1_n) v(x1.xslice14.l1_p) v(x1.xslice14.l1_n) v(x1.xslice15.l1_p) v(x1.xslice15.l1_n) v(x1.xslice16.l1_p) v(x1.xslice16.l1_n)
tran 10p 150n 0 50p

* ladder taps at the start, equal in every alignment when the mismatch is
meas tran tap4 find v(x1.tap4) at=0
meas tran tap8 find v(x1.tap8) at=0
meas tran tap12 find v(x1.tap12) at=0
let tap4_uv = 1e6 * (tap4 - 0.88)
let tap8_uv = 1e6 * (tap8 - 0.96)
let tap12_uv = 1e6 * (tap12 - 1.04)
echo "fingerprint: $&tap4_uv $&tap8_uv $&tap12_uv"

* every ladder tap at the start, for the behavioural model
meas tran ladder0 find v(refb_s) at=0
meas tran ladder1 find v(x1.tap1) at=0
meas tran ladder2 find v(x1.tap2) at=0
meas tran ladder3 find v(x1.tap3) at=0
meas tran ladder4 find v(x1.tap4) at=0
meas tran ladder5 find v(x1.tap5) at=0
meas tran ladder6 find v(x1.tap6) at=0
meas tran ladder7 find v(x1.tap7) at=0
meas tran ladder8 find v(x1.tap8) at=0
meas tran ladder9 find v(x1.tap9) at=0
meas tran ladder10 find v(x1.tap10) at=0
meas tran ladder11 find v(x1.tap11) at=0
meas tran ladder12 find v(x1.tap12) at=0
meas tran ladder13 find v(x1.tap13) at=0
meas tran ladder14 find v(x1.tap14) at=0
meas tran ladder15 find v(x1.tap15) at=0
meas tran ladder16 find v(reft_s) at=0
echo "taps: $&ladder0 $&ladder1 $&ladder2 $&ladder3 $&ladder4 $&ladder5 $&ladder6 $&ladder7 $&ladder8 $&ladder9 $&ladder10 $&ladder11 $&ladder12 $&ladder13 $&ladder14 $&ladder15 $&ladder16"

let square = v(vin_src) - v(vin_ramp)
let vin = v(vin) - square
let ck = v(x1.ck)
let t0 = v(t0)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let t4 = v(t4)
let t5 = v(t5)
let t6 = v(t6)
let t7 = v(t7)
let t8 = v(t8)
let t9 = v(t9)
let t10 = v(t10)
let t11 = v(t11)
let t12 = v(t12)
let t13 = v(t13)
let t14 = v(t14)
let t15 = v(t15)
let t16 = v(t16)
let l1_0 = v(x1.xslice0.l1_p) - v(x1.xslice0.l1_n)
let l1_1 = v(x1.xslice1.l1_p) - v(x1.xslice1.l1_n)
let l1_2 = v(x1.xslice2.l1_p) - v(x1.xslice2.l1_n)
let l1_3 = v(x1.xslice3.l1_p) - v(x1.xslice3.l1_n)
let l1_4 = v(x1.xslice4.l1_p) - v(x1.xslice4.l1_n)
let l1_5 = v(x1.xslice5.l1_p) - v(x1.xslice5.l1_n)
let l1_6 = v(x1.xslice6.l1_p) - v(x1.xslice6.l1_n)
let l1_7 = v(x1.xslice7.l1_p) - v(x1.xslice7.l1_n)
let l1_8 = v(x1.xslice8.l1_p) - v(x1.xslice8.l1_n)
let l1_9 = v(x1.xslice9.l1_p) - v(x1.xslice9.l1_n)
let l1_10 = v(x1.xslice10.l1_p) - v(x1.xslice10.l1_n)
let l1_11 = v(x1.xslice11.l1_p) - v(x1.xslice11.l1_n)
let l1_12 = v(x1.xslice12.l1_p) - v(x1.xslice12.l1_n)
let l1_13 = v(x1.xslice13.l1_p) - v(x1.xslice13.l1_n)
let l1_14 = v(x1.xslice14.l1_p) - v(x1.xslice14.l1_n)
let l1_15 = v(x1.xslice15.l1_p) - v(x1.xslice15.l1_n)
let l1_16 = v(x1.xslice16.l1_p) - v(x1.xslice16.l1_n)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin square ck t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l1_8 l1_9 l1_10 l1_11 l1_12 l1_13 l1_14 l1_15 l1_16
.endc
.end

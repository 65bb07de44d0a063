locfa encoder through d_cosim, wake-up and thermometer ramp

* make cosim writes the model card with the library's absolute path
.include $ROOT/build/cosim/locfa_encoder_cosim.inc

.param pd_early=0.1n pd_late=1.5n lag_early=0 lag_late=0.6n edge=20p
.param pin_early=1n clear_time=115.5n pin_late=121.02n

vdvdd dvdd 0 {dvdd}

* pd pin and conditioned pd, early end at pin_early and late end at pin_late
vpin pd_pin 0 pwl(0 {dvdd} {pin_early-edge/2} {dvdd} {pin_early+edge/2} 0
+ {clear_time-0.5n} 0 {clear_time-0.5n+edge} {dvdd}
+ {pin_late-edge/2} {dvdd} {pin_late+edge/2} 0)
vpd pd 0 pwl(0 {dvdd} {pin_early+pd_early-edge/2} {dvdd} {pin_early+pd_early+edge/2} 0
+ {clear_time-edge/2} 0 {clear_time+edge/2} {dvdd}
+ {pin_late+pd_late-edge/2} {dvdd} {pin_late+pd_late+edge/2} 0)

* the clock gate acts before the ckd insertion delay, so ckd sees pd late by that lag
vgate gate 0 pwl(0 {dvdd} {pin_early+pd_early+lag_early-edge/2} {dvdd}
+ {pin_early+pd_early+lag_early+edge/2} 0
+ {clear_time+lag_late-edge/2} 0 {clear_time+lag_late+edge/2} {dvdd}
+ {pin_late+pd_late+lag_late-edge/2} {dvdd} {pin_late+pd_late+lag_late+edge/2} 0)

* ck falls 10 ps after the early release and 10 ps before the late one
vck ck_free 0 pulse({dvdd} 0 {pin_early+pd_early+lag_early} {edge} {edge} {1n-edge} 2n)

* thermometer ramp, two cycles per level, t changes 0.2 ns after ckd rises
vt0 t0 0 pwl(0 0 {40.3n+4n*0-edge/2} 0 {40.3n+4n*0+edge/2} {dvdd})
vt1 t1 0 pwl(0 0 {40.3n+4n*1-edge/2} 0 {40.3n+4n*1+edge/2} {dvdd})
vt2 t2 0 pwl(0 0 {40.3n+4n*2-edge/2} 0 {40.3n+4n*2+edge/2} {dvdd})
vt3 t3 0 pwl(0 0 {40.3n+4n*3-edge/2} 0 {40.3n+4n*3+edge/2} {dvdd})
vt4 t4 0 pwl(0 0 {40.3n+4n*4-edge/2} 0 {40.3n+4n*4+edge/2} {dvdd})
vt5 t5 0 pwl(0 0 {40.3n+4n*5-edge/2} 0 {40.3n+4n*5+edge/2} {dvdd})
vt6 t6 0 pwl(0 0 {40.3n+4n*6-edge/2} 0 {40.3n+4n*6+edge/2} {dvdd})
vt7 t7 0 pwl(0 0 {40.3n+4n*7-edge/2} 0 {40.3n+4n*7+edge/2} {dvdd})
vt8 t8 0 pwl(0 0 {40.3n+4n*8-edge/2} 0 {40.3n+4n*8+edge/2} {dvdd})
vt9 t9 0 pwl(0 0 {40.3n+4n*9-edge/2} 0 {40.3n+4n*9+edge/2} {dvdd})
vt10 t10 0 pwl(0 0 {40.3n+4n*10-edge/2} 0 {40.3n+4n*10+edge/2} {dvdd})
vt11 t11 0 pwl(0 0 {40.3n+4n*11-edge/2} 0 {40.3n+4n*11+edge/2} {dvdd})
vt12 t12 0 pwl(0 0 {40.3n+4n*12-edge/2} 0 {40.3n+4n*12+edge/2} {dvdd})
vt13 t13 0 pwl(0 0 {40.3n+4n*13-edge/2} 0 {40.3n+4n*13+edge/2} {dvdd})
vt14 t14 0 pwl(0 0 {40.3n+4n*14-edge/2} 0 {40.3n+4n*14+edge/2} {dvdd})
vt15 t15 0 pwl(0 0 {40.3n+4n*15-edge/2} 0 {40.3n+4n*15+edge/2} {dvdd})
vt16 t16 0 pwl(0 0 {40.3n+4n*16-edge/2} 0 {40.3n+4n*16+edge/2} {dvdd})

* bridges and gate, 1 ps in and 10 ps out
ain [pd gate ck_free t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [pd_d gate_d ck_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d
+ t3_d t2_d t1_d t0_d] to_logic
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p

agate [ck_d ~gate_d] ckd_d clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p

* the first node of each vector is the top bit of din and dout
aencoder [pd_d ckd_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d
+ t3_d t2_d t1_d t0_d] [valid_d ovr_d unr_d code3_d code2_d code1_d code0_d] locfa_encoder_cosim

aout [valid_d ovr_d unr_d code3_d code2_d code1_d code0_d]
+ [data_valid ovr unr code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=10p t_fall=10p

* output loads
cvalid data_valid 0 20f
covr ovr 0 20f
cunr unr 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

.control
save pd_pin pd data_valid ovr unr code3 code2 code1 code0 dvdd
tran 5p 164n

let half = v(dvdd)[0] / 2
meas tran pin_early_s when v(pd_pin)=$&half fall=1
meas tran pin_late_s when v(pd_pin)=$&half fall=2
meas tran valid_early_s when v(data_valid)=$&half rise=1
meas tran valid_late_s when v(data_valid)=$&half rise=2
meas tran pd_rise_s when v(pd)=$&half rise=1
meas tran ovr_clear_s when v(ovr)=$&half fall=1
let valid_early_ns = (valid_early_s - pin_early_s) * 1e9
let valid_late_ns = (valid_late_s - pin_late_s) * 1e9
let clear_ns = (ovr_clear_s - pd_rise_s) * 1e9
echo "valid_early_ns = $&valid_early_ns"
echo "valid_late_ns = $&valid_late_ns"
echo "clear_ns = $&clear_ns"

* read the outputs as one word, data_valid 64, ovr 32, unr 16, code 0 to 15
linearize data_valid ovr unr code3 code2 code1 code0 dvdd
let word = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(unr)
+ + 32 * v(ovr) + 64 * v(data_valid)) / v(dvdd)
let step = time[1] - time[0]

* ramp samples 0.5 ns after the falling ckd edge that shows them
let wrong_codes = 0
let judged_codes = 0
let n = 14
while n <= 54
  let level = -1
  if n >= 17
    let level = floor((n - 17) / 2) - 1
  end
  if level > 16
    let level = 16
  end
  let expected = 64
  if level < 0
    let expected = 64 + 16
  end
  if level >= 0 & level <= 15
    let expected = 64 + level
  end
  if level = 16
    let expected = 64 + 32 + 15
  end
  let index = floor((5.61n + 2n * n) / step + 0.5)
  if abs(word[index] - expected) > 0.5
    let wrong_codes = wrong_codes + 1
  end
  let judged_codes = judged_codes + 1
  let n = n + 1
end

* pd held, late release pending, and running at overrange after the late release
let checks = vector(8)
let checks[0] = 117n
let checks[1] = 119n
let checks[2] = 121n
let checks[3] = 154.6n
let checks[4] = 155.61n
let checks[5] = 157.61n
let checks[6] = 159.61n
let checks[7] = 161.61n
let wanted = 0 * vector(8)
let wanted[3] = 32 + 15
let wanted[4] = 64 + 32 + 15
let wanted[5] = 64 + 32 + 15
let wanted[6] = 64 + 32 + 15
let wanted[7] = 64 + 32 + 15
let m = 0
while m < 8
  let index = floor(checks[m] / step + 0.5)
  if abs(word[index] - wanted[m]) > 0.5
    let wrong_codes = wrong_codes + 1
  end
  let judged_codes = judged_codes + 1
  let m = m + 1
end

echo "judged_codes = $&judged_codes"
echo "wrong_codes = $&wrong_codes"
.endc

.end

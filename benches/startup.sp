locfa bias start-up with all 17 slices, far slice tail current
.include $ROOT/ip/locfa_core.sp

.options klu method=gear reltol=1e-4

* bench sources shared by both converters: input at mid-scale, references, the
* clock parked with clkp low
vvin vin_src 0 0.96
rvin vin_src vin 50
vreft reft_f 0 1.12
vrefb refb_f 0 0.80
vclkp clkp_src 0 0
vclkn clkn_src 0 1.2
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* released from PD at t = 0
vavddr avddr 0 {vdd}
vpdr pd_srcr 0 pwl(0 {dvdd} 100p 0)
rpdr pd_srcr pdinr 50
rgroundr avssr 0 0.5
xr vin reft_f reft_sr refb_f refb_sr clkp clkn pdinr t0r t1r t2r t3r t4r t5r t6r t7r t8r t9r t10r t11r t12r t13r t14r t15r t16r ckdr pdcr avddr avssr avddr locfa_core

* supply ramp from zero in 1 ns, PD pin low
vavdds avdds 0 pwl(0 0 1n {vdd})
rpds pdins 0 50
rgrounds avsss 0 0.5
xs vin reft_f reft_ss refb_f refb_ss clkp clkn pdins t0s t1s t2s t3s t4s t5s t6s t7s t8s t9s t10s t11s t12s t13s t14s t15s t16s ckds pdcs avdds avsss avdds locfa_core

* every slice output drives an encoder input
ct0r t0r 0 25f
ct0s t0s 0 25f
ct1r t1r 0 25f
ct1s t1s 0 25f
ct2r t2r 0 25f
ct2s t2s 0 25f
ct3r t3r 0 25f
ct3s t3s 0 25f
ct4r t4r 0 25f
ct4s t4s 0 25f
ct5r t5r 0 25f
ct5s t5s 0 25f
ct6r t6r 0 25f
ct6s t6s 0 25f
ct7r t7r 0 25f
ct7s t7s 0 25f
ct8r t8r 0 25f
ct8s t8s 0 25f
ct9r t9r 0 25f
ct9s t9s 0 25f
ct10r t10r 0 25f
ct10s t10s 0 25f
ct11r t11r 0 25f
ct11s t11s 0 25f
ct12r t12r 0 25f
ct12s t12s 0 25f
ct13r t13r 0 25f
ct13s t13s 0 25f
ct14r t14r 0 25f
ct14s t14s 0 25f
ct15r t15r 0 25f
ct15s t15s 0 25f
ct16r t16r 0 25f
ct16s t16s 0 25f

.control
set num_threads=1
save v(avddr) v(avdds) v(xr.xslice16.pre_p) v(xr.xslice16.pre_n) v(xs.xslice16.pre_p) v(xs.xslice16.pre_n)
tran 10p 40n 0 100p

* the preamp tail current of slice 16 is the sum of its load currents, so the
* load drop settles as the tail does, whatever the rsil value
let drop_release = 2 * v(avddr) - v(xr.xslice16.pre_p) - v(xr.xslice16.pre_n)
let drop_ramp = 2 * v(avdds) - v(xs.xslice16.pre_p) - v(xs.xslice16.pre_n)
meas tran final_release avg drop_release from=36n to=40n
meas tran final_ramp avg drop_ramp from=36n to=40n

* last instant outside 2%, read from the vectors so that a core that never
* starts gives a figure rather than a failed measure
let last_release = vecmax(time * (abs(drop_release - final_release) gt 0.02 * final_release))
let last_ramp = vecmax(time * (abs(drop_ramp - final_ramp) gt 0.02 * final_ramp))

* a core left in its zero state is settled at nothing: the whole run is its time
let run_end = 40n
if final_release lt 0.2
  let last_release = run_end
  echo "note: the far slice's tail carries no current after PD release"
end
if final_ramp lt 0.2
  let last_ramp = run_end
  echo "note: the far slice's tail carries no current after the supply ramp"
end

let settle_release_ns = last_release * 1e9
let settle_ramp_ns = last_ramp * 1e9
let settle_ns = max(settle_release_ns, settle_ramp_ns)
echo "final_drop_release_v = $&final_release"
echo "final_drop_ramp_v = $&final_ramp"
echo "settle_release_ns = $&settle_release_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_ns = $&settle_ns"
.endc
.end

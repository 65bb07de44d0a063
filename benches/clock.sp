locfa_clock receiver and drivers, crossing, skew, ckd delay, power and PD current

.include $ROOT/ip/locfa_clock.sp

.options method=gear reltol=1e-4

* supplies and shared ground
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
rground avss 0 0.5

* 500 MHz bench clock, 60 ps edges, 50 ohm each
vclkp clkpsrc 0 pulse(0 1.2 0.5n 60p 60p 940p 2n)
vclkn clknsrc 0 pulse(1.2 0 0.5n 60p 60p 940p 2n)
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50
* estimated pad and wire load
cclkp clkp avss 20f
cclkn clkn avss 20f

* pd stands in for locfa_pd, held until 10 ns
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

xdut clkp clkn pd ck8 ckb8 ckd avdd avss dvdd locfa_clock

* clock rails driven at slice 8, estimated wire of 2.5 ohm per 25 um slice pitch
* per slice and phase, 40 fF estimated slice clock load and 8.8 fF estimated wire load
rck0 ck0 ck1 2.5
rckb0 ckb0 ckb1 2.5
rck1 ck1 ck2 2.5
rckb1 ckb1 ckb2 2.5
rck2 ck2 ck3 2.5
rckb2 ckb2 ckb3 2.5
rck3 ck3 ck4 2.5
rckb3 ckb3 ckb4 2.5
rck4 ck4 ck5 2.5
rckb4 ckb4 ckb5 2.5
rck5 ck5 ck6 2.5
rckb5 ckb5 ckb6 2.5
rck6 ck6 ck7 2.5
rckb6 ckb6 ckb7 2.5
rck7 ck7 ck8 2.5
rckb7 ckb7 ckb8 2.5
rck8 ck8 ck9 2.5
rckb8 ckb8 ckb9 2.5
rck9 ck9 ck10 2.5
rckb9 ckb9 ckb10 2.5
rck10 ck10 ck11 2.5
rckb10 ckb10 ckb11 2.5
rck11 ck11 ck12 2.5
rckb11 ckb11 ckb12 2.5
rck12 ck12 ck13 2.5
rckb12 ckb12 ckb13 2.5
rck13 ck13 ck14 2.5
rckb13 ckb13 ckb14 2.5
rck14 ck14 ck15 2.5
rckb14 ckb14 ckb15 2.5
rck15 ck15 ck16 2.5
rckb15 ckb15 ckb16 2.5
cck0 ck0 avss 48.8f
cckb0 ckb0 avss 48.8f
cck1 ck1 avss 48.8f
cckb1 ckb1 avss 48.8f
cck2 ck2 avss 48.8f
cckb2 ckb2 avss 48.8f
cck3 ck3 avss 48.8f
cckb3 ckb3 avss 48.8f
cck4 ck4 avss 48.8f
cckb4 ckb4 avss 48.8f
cck5 ck5 avss 48.8f
cckb5 ckb5 avss 48.8f
cck6 ck6 avss 48.8f
cckb6 ckb6 avss 48.8f
cck7 ck7 avss 48.8f
cckb7 ckb7 avss 48.8f
cck8 ck8 avss 48.8f
cckb8 ckb8 avss 48.8f
cck9 ck9 avss 48.8f
cckb9 ckb9 avss 48.8f
cck10 ck10 avss 48.8f
cckb10 ckb10 avss 48.8f
cck11 ck11 avss 48.8f
cckb11 ckb11 avss 48.8f
cck12 ck12 avss 48.8f
cckb12 ckb12 avss 48.8f
cck13 ck13 avss 48.8f
cckb13 ckb13 avss 48.8f
cck14 ck14 avss 48.8f
cckb14 ckb14 avss 48.8f
cck15 ck15 avss 48.8f
cckb15 ckb15 avss 48.8f
cck16 ck16 avss 48.8f
cckb16 ckb16 avss 48.8f

* encoder clock tree, estimated
cckd ckd avss 100f

.tran 2p 30n

.control
save v(ck8) v(ckb8) v(ck16) v(ckb16) v(ckd) v(avdd) i(vavdd) i(vdvdd)
run
let half = v(avdd)[1] / 2
let low = v(avdd)[1] * 0.1
let high = v(avdd)[1] * 0.9
meas tran pd_current avg i(vavdd) from=2n to=10n
meas tran run_avdd avg i(vavdd) from=14n to=24n
meas tran run_dvdd avg i(vdvdd) from=14n to=24n
meas tran ck_up when v(ck8)=half rise=1 td=20.6n
meas tran ckb_down when v(ckb8)=half fall=1 td=20.6n
meas tran ck_down when v(ck8)=half fall=1 td=21.6n
meas tran ckb_up when v(ckb8)=half rise=1 td=21.6n
meas tran far_up when v(ck16)=half rise=1 td=20.6n
meas tran farb_up when v(ckb16)=half rise=1 td=21.6n
meas tran far_down when v(ck16)=half fall=1 td=21.6n
meas tran farb_down when v(ckb16)=half fall=1 td=20.6n
meas tran ckd_down when v(ckd)=half fall=1 td=21.6n
meas tran ckd_up when v(ckd)=half rise=1 td=20.6n
meas tran rise_time trig v(ck16) val=low rise=1 td=20.6n targ v(ck16) val=high rise=1 td=20.6n
meas tran fall_time trig v(ck16) val=high fall=1 td=21.6n targ v(ck16) val=low fall=1 td=21.6n
meas tran stopped_swing pp v(ck8) from=2n to=10n
meas tran stopped_ck avg v(ck8) from=2n to=10n
meas tran stopped_ckb avg v(ckb8) from=2n to=10n
let cross_rise_ps = (ck_up - ckb_down) * 1e12
let cross_fall_ps = (ck_down - ckb_up) * 1e12
let cross_far_rise_ps = (far_up - farb_down) * 1e12
let cross_far_fall_ps = (far_down - farb_up) * 1e12
let cross_error_ps = max(max(abs(cross_rise_ps), abs(cross_fall_ps)), max(abs(cross_far_rise_ps), abs(cross_far_fall_ps)))
let skew_ps = max(abs(far_up - ck_up), abs(farb_up - ckb_up)) * 1e12
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let ckd_delay_ps = (ckd_down - ck_down) * 1e12
let ckd_rise_delay_ps = (ckd_up - ck_up) * 1e12
let pd_avdd_ua = -pd_current * 1e6
let run_mw = -(run_avdd * v(avdd)[1] + run_dvdd * v(avdd)[1]) * 1e3
let pd_swing_mv = stopped_swing * 1e3
print cross_rise_ps cross_fall_ps cross_far_rise_ps cross_far_fall_ps
print cross_error_ps skew_ps rise_ps fall_ps ckd_delay_ps ckd_rise_delay_ps
print pd_avdd_ua pd_swing_mv stopped_ck stopped_ckb run_mw
.endc

.end

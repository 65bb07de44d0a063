* converter fixture: the core, its encoder and the bench around them
* a deck defines avdd (from a source to bench ground 0), vin_src and pd_src

.param period=2n

* klu and a wider truncation tolerance for the event-driven encoder cut the run
* time four times. reltol 2e-3 stopped two of two ramps with 'timestep too small',
* so it is not used. On the extracted slice trapezoidal integration stopped runs
* at every corner the same way, and gear with a 100 ps largest step stopped the
* ss_cold ramp, so the decks integrate with gear and hold the step to 50 ps.
.options klu method=gear reltol=1e-3 xtrtol=7

* shared 0.5 ohm bench ground, dvdd
rground avss 0 0.5
vdvdd dvdd 0 {dvdd}

* kelvin references, loop unity gain near 20 mhz
vreft_set reft_set 0 1.12
vrefb_set refb_set 0 0.80
breft 0 reft_loop i = 1m * (v(reft_set) - v(reft_s))
brefb 0 refb_loop i = 1m * (v(refb_set) - v(refb_s))
creft reft_loop 0 8p
crefb refb_loop 0 8p
rreft_leak reft_loop 0 1g
rrefb_leak refb_loop 0 1g
ereft reft_drive 0 reft_loop 0 1
erefb refb_drive 0 refb_loop 0 1
vreft_meter reft_drive reft_out 0
vrefb_meter refb_drive refb_out 0
rreft reft_out reft_f 2
rrefb refb_out refb_f 2

* clock, 60 ps edges through 50 ohm, clkp rising at odd ns
vclkp clkp_src 0 pulse(0 1.2 {period/2 - 30p} 60p 60p {period/2 - 60p} {period})
vclkn clkn_src 0 pulse(1.2 0 {period/2 - 30p} 60p 60p {period/2 - 60p} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* input and pd through 50 ohm
rvin vin_src vin 50
rpd pd_src pdin 50

x1 vin reft_f reft_s refb_f refb_s clkp clkn pdin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ckd pdc avdd avss dvdd locfa_core

* encoder inputs and their wires, and the encoder's clock tree
cload_t0 t0 0 25f
cload_t1 t1 0 25f
cload_t2 t2 0 25f
cload_t3 t3 0 25f
cload_t4 t4 0 25f
cload_t5 t5 0 25f
cload_t6 t6 0 25f
cload_t7 t7 0 25f
cload_t8 t8 0 25f
cload_t9 t9 0 25f
cload_t10 t10 0 25f
cload_t11 t11 0 25f
cload_t12 t12 0 25f
cload_t13 t13 0 25f
cload_t14 t14 0 25f
cload_t15 t15 0 25f
cload_t16 t16 0 25f
cload_ckd ckd 0 100f

* encoder through d_cosim, every bridge at 10 ps or less
.include $ROOT/build/cosim/locfa_encoder_cosim.inc
.model to_logic adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)
aencoder_in [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ckd pdc] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 dckd dpdc] to_logic
aencoder [dpdc dckd d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [ddv dovr dunr dcode3 dcode2 dcode1 dcode0] locfa_encoder_cosim
aencoder_out [ddv dovr dunr dcode3 dcode2 dcode1 dcode0] [dv ovr unr code3 code2 code1 code0] to_analog
cload_dv dv 0 20f
cload_ovr ovr 0 20f
cload_unr unr 0 20f
cload_code3 code3 0 20f
cload_code2 code2 0 20f
cload_code1 code1 0 20f
cload_code0 code0 0 20f

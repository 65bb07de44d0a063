locfa wake-up after pd pulses and a long pd
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}

* slow ramp across the whole range
vvin vin_src 0 pwl(0 0.78 228n 1.14)

* released at t = 0, then pulses of 50, 120 and 300 ps and a 20 ns pd released at
* 180 ns. Data_valid rises 30 to 36 ns after the stretched pd ends, so pulses 40 ns
* apart each find it high.
vpd pd_src 0 pwl(0 {dvdd} 100p 0
+ 40n 0 40.03n {dvdd} 40.05n {dvdd} 40.08n 0
+ 80n 0 80.03n {dvdd} 80.12n {dvdd} 80.15n 0
+ 120n 0 120.03n {dvdd} 120.3n {dvdd} 120.33n 0
+ 160n 0 160.1n {dvdd} 180n {dvdd} 180.1n 0)

.control
set num_threads=1
save v(vin) v(pdin) v(x1.ck) v(ckd) v(dv) v(ovr) v(unr) v(code3) v(code2) v(code1) v(code0)
tran 10p 228n 0 50p

let vin = v(vin)
let ck = v(x1.ck)
let ckd = v(ckd)
let dv = v(dv)
let ovr = v(ovr)
let unr = v(unr)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let pdin = v(pdin)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vin ck ckd dv ovr unr code0 code1 code2 code3 pdin
.endc
.end

locfa wake-up after pd pulses and a long pd
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}

* slow ramp across the whole range
vvin vin_src 0 pwl(0 0.78 190n 1.14)

* released at t = 0, pulses of 50, 120 and 300 ps, then a long pd released at 140 ns
vpd pd_src 0 pwl(0 {dvdd} 100p 0
+ 60n 0 60.03n {dvdd} 60.05n {dvdd} 60.08n 0
+ 80n 0 80.03n {dvdd} 80.12n {dvdd} 80.15n 0
+ 100n 0 100.03n {dvdd} 100.3n {dvdd} 100.33n 0
+ 120n 0 120.1n {dvdd} 140n {dvdd} 140.1n 0)

.control
set num_threads=1
save v(vin) v(pdin) v(x1.ck) v(ckd) v(dv) v(ovr) v(unr) v(code3) v(code2) v(code1) v(code0)
tran 10p 190n 0 100p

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

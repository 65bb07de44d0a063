locfa near-nyquist sine, 128 coherent samples after data_valid
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}

* 63 cycles in 128 samples (246.09 mhz), 0.5 db below full scale. Sampling edges
* fall on odd ns, and the record read is samples 22 to 149, all after data_valid.
vvin vin_src 0 sin(0.96 0.151 246.09375meg 0 0 0)

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
save v(vin) v(x1.ck) v(ckd) v(dv) v(ovr) v(unr) v(code3) v(code2) v(code1) v(code0)
tran 10p 312n 0 50p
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
set wr_singlescale
set wr_vecnames
wrdata sine.txt vin ck ckd dv ovr unr code0 code1 code2 code3
.endc
.end

locfa ramp, 128 cycles from 0.78 to 1.14 v
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}

* held at 0.78 v for 20 cycles, the ramp starts after data_valid
vvin vin_src 0 pwl(0 0.78 40n 0.78 296n 1.14 304n 1.14)

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
save v(vin) v(x1.ck) v(ckd) v(dv) v(ovr) v(unr) v(code3) v(code2) v(code1) v(code0) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(x1.xslice0.l1_p) v(x1.xslice0.l1_n) v(x1.xslice1.l1_p) v(x1.xslice1.l1_n) v(x1.xslice2.l1_p) v(x1.xslice2.l1_n) v(x1.xslice3.l1_p) v(x1.xslice3.l1_n) v(x1.xslice4.l1_p) v(x1.xslice4.l1_n) v(x1.xslice5.l1_p) v(x1.xslice5.l1_n) v(x1.xslice6.l1_p) v(x1.xslice6.l1_n) v(x1.xslice7.l1_p) v(x1.xslice7.l1_n) v(x1.xslice8.l1_p) v(x1.xslice8.l1_n) v(x1.xslice9.l1_p) v(x1.xslice9.l1_n) v(x1.xslice10.l1_p) v(x1.xslice10.l1_n) v(x1.xslice11.l1_p) v(x1.xslice11.l1_n) v(x1.xslice12.l1_p) v(x1.xslice12.l1_n) v(x1.xslice13.l1_p) v(x1.xslice13.l1_n) v(x1.xslice14.l1_p) v(x1.xslice14.l1_n) v(x1.xslice15.l1_p) v(x1.xslice15.l1_n) v(x1.xslice16.l1_p) v(x1.xslice16.l1_n)
* pauses every 16 ns to print its progress, which make ramp echoes
let until = 16n
stop when time > $&until
tran 10p 304n 0 50p
while until < 304n
  let done_ns = until * 1e9
  echo "progress: ramp at $&done_ns ns of 304 ns"
  delete all
  let until = until + 16n
  if until < 304n
    stop when time > $&until
  end
  resume
end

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
wrdata ramp.txt vin ck ckd dv ovr unr code0 code1 code2 code3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l1_8 l1_9 l1_10 l1_11 l1_12 l1_13 l1_14 l1_15 l1_16
.endc
.end

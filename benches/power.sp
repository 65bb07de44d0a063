locfa active power near mid-scale
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}

* near mid-scale, a slow 10 mv swing keeps the middle comparators toggling
vvin vin_src 0 sin(0.965 0.01 6.25meg)

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
save v(avdd) i(vavdd) v(reft_drive) i(vreft_meter) v(refb_drive) i(vrefb_meter)
tran 10p 80n 0 50p

* averaged over the last 20 cycles
let supply = -v(avdd) * i(vavdd)
let top = v(reft_drive) * i(vreft_meter)
let bottom = -v(refb_drive) * i(vrefb_meter)
meas tran supply_w avg supply from=40n to=80n
meas tran top_w avg top from=40n to=80n
meas tran bottom_w avg bottom from=40n to=80n
let avdd_mw = 1e3 * supply_w
let reference_mw = 1e3 * (abs(top_w) + abs(bottom_w))
let active_mw = avdd_mw + reference_mw
echo "avdd_mw = $&avdd_mw"
echo "reference_mw = $&reference_mw"
echo "active_mw = $&active_mw"
.endc
.end

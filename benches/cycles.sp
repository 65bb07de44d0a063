locfa core timing, 10 cycles at mid-scale
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}
vvin vin_src 0 sin(0.965 0.01 6.25meg)
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
save v(dv)
tran 10p 20n 0 50p
rusage time totiter accept
echo "cycles = 10"
.endc
.end

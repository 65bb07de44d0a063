locfa power-down current with the clock and input running
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

vavdd avdd 0 {vdd}

* full-scale input near 47 mhz while the bench clock keeps running
vvin vin_src 0 sin(0.96 0.18 46.875meg)

* pd held high for the whole run
vpd pd_src 0 {dvdd}

.control
set num_threads=1
save v(avdd) i(vavdd)
tran 10p 60n 0 50p
meas tran supply_a avg i(vavdd) from=20n to=60n
let iavdd_ua = -1e6 * supply_a
echo "iavdd_ua = $&iavdd_ua"
.endc
.end

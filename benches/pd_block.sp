locfa_pd pulse stretcher, pd widths for short and long PD pulses

.include $ROOT/ip/locfa_pd.sp

.options method=gear reltol=1e-4

* supplies and shared ground
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
rground avss 0 0.5

* pd pin, 20 ps edges through 50 ohm
* widths are taken at half swing: 50, 120 and 300 ps, then 10 ns
vpdsrc pdsrc 0 pwl(0 {dvdd} 2n {dvdd} 2.02n 0
+ 10n 0 10.02n {dvdd} 10.05n {dvdd} 10.07n 0
+ 20n 0 20.02n {dvdd} 20.12n {dvdd} 20.14n 0
+ 30n 0 30.02n {dvdd} 30.3n {dvdd} 30.32n 0
+ 40n 0 40.02n {dvdd} 50n {dvdd} 50.02n 0)
rpdsrc pdsrc pdin 50
cpdin pdin avss 20f

xdut pdin pd pdb avdd avss locfa_pd

* estimated load: 17 slices of switch gates plus 300 fF of wire per net
cpd pd avss 1p
cpdb pdb avss 1p

.tran 2p 60n

.control
save v(pd) v(pdb) v(avdd) i(vavdd)
run
let half = v(avdd)[1] / 2
meas tran release_ns trig at=2.01n targ v(pd) val=half fall=1 td=2n
meas tran pulse50_ns trig v(pd) val=half rise=1 td=9n targ v(pd) val=half fall=1 td=9n
meas tran pulse120_ns trig v(pd) val=half rise=1 td=19n targ v(pd) val=half fall=1 td=19n
meas tran pulse300_ns trig v(pd) val=half rise=1 td=29n targ v(pd) val=half fall=1 td=29n
meas tran long_ns trig v(pd) val=half rise=1 td=39n targ v(pd) val=half fall=1 td=39n
meas tran delay_ns trig at=10.01n targ v(pd) val=half rise=1 td=9n
meas tran ipd_avg avg i(vavdd) from=45n to=49n
let pulse50_width_ns = pulse50_ns * 1e9
let pulse120_width_ns = pulse120_ns * 1e9
let pulse300_width_ns = pulse300_ns * 1e9
let long_stretch_ns = (long_ns - 10n) * 1e9
let release_stretch_ns = release_ns * 1e9
let assert_delay_ps = delay_ns * 1e12
let min_width_ns = min(vecmin(pulse50_width_ns), vecmin(pulse120_width_ns))
let min_width_ns = min(min_width_ns, pulse300_width_ns)
let min_width_ns = min(min_width_ns, long_stretch_ns)
let pd_idle_na = -ipd_avg * 1e9
print pulse50_width_ns pulse120_width_ns pulse300_width_ns long_stretch_ns release_stretch_ns
print assert_delay_ps min_width_ns pd_idle_na
.endc

.end

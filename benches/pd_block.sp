locfa_pd pulse stretcher, pd widths for short and long PD pulses

.include $ROOT/ip/locfa_pd.sp

.options method=gear reltol=1e-4

* supplies and shared ground
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
rground avss 0 0.5

* pd pin, 20 ps edges through 50 ohm
* widths at half swing of 50, 120 and 300 ps, then 10 ns
vpdsrc pdsrc 0 pwl(0 {dvdd} 2n {dvdd} 2.02n 0
+ 10n 0 10.02n {dvdd} 10.05n {dvdd} 10.07n 0
+ 20n 0 20.02n {dvdd} 20.12n {dvdd} 20.14n 0
+ 30n 0 30.02n {dvdd} 30.3n {dvdd} 30.32n 0
+ 40n 0 40.02n {dvdd} 50n {dvdd} 50.02n 0)
rpdsrc pdsrc pdin 50
* estimated pad and wire load
cpdin pdin avss 20f

xdut pdin pd pdb avdd avss locfa_pd

* estimated load per net, 17 slices of switch gates and 300 fF of wire
cpd pd avss 1p
cpdb pdb avss 1p

.tran 2p 60n

.control
save v(pd) v(pdb) v(avdd) i(vavdd)
run
let half = v(avdd)[1] / 2
meas tran release when v(pd)=half fall=1 td=2n
meas tran up50 when v(pd)=half rise=1 td=9n
meas tran down50 when v(pd)=half fall=1 td=9n
meas tran up120 when v(pd)=half rise=1 td=19n
meas tran down120 when v(pd)=half fall=1 td=19n
meas tran up300 when v(pd)=half rise=1 td=29n
meas tran down300 when v(pd)=half fall=1 td=29n
meas tran uplong when v(pd)=half rise=1 td=39n
meas tran downlong when v(pd)=half fall=1 td=39n
meas tran supply avg i(vavdd) from=45n to=49n

* a pulse that was missed reads as zero width rather than as the next pulse
let pulse50_width_ns = (down50 - up50) * 1e9 * (up50 lt 19n)
let pulse120_width_ns = (down120 - up120) * 1e9 * (up120 lt 29n)
let pulse300_width_ns = (down300 - up300) * 1e9 * (up300 lt 39n)
let long_stretch_ns = (downlong - uplong - 10n) * 1e9
let release_stretch_ns = (release - 2.01n) * 1e9
let assert_delay_ps = (uplong - 40.01n) * 1e12
let supply_in_pd_na = -supply * 1e9
let min_width_ns = min(min(pulse50_width_ns, pulse120_width_ns), min(pulse300_width_ns, long_stretch_ns))
print pulse50_width_ns pulse120_width_ns pulse300_width_ns long_stretch_ns release_stretch_ns
print assert_delay_ps supply_in_pd_na
print min_width_ns
.endc

.end

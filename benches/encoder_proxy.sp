locfa encoder proxy, dvdd charge per ckd cycle against the flow
.include $ROOT/ip/locfa_encoder_proxy.sp

.param period=2n

* the flow's switched charge at the typical library, random t
.csparam flow_charge_pc=3.2948

vdvdd dvdd 0 {vdd}

* ckd as the clock block drives it, 80 ps edges, falling at odd ns
vckd ckd 0 pulse({vdd} 0 {period/2} 80p 80p {period/2 - 80p} {period})

xproxy ckd dvdd 0 locfa_encoder_proxy

.control
set num_threads=1
save i(vdvdd) v(ckd)
tran 2p 21n 0 10p

* five whole cycles after four to settle, each from just before a falling edge
let supply = -i(vdvdd)
let drawn = integ(supply)
meas tran charge integ supply from=10.95n to=20.95n
meas tran cycle integ supply from=18.95n to=20.95n
meas tran falling integ supply from=18.95n to=19.95n
meas tran peak max supply from=18.95n to=20.95n

* middle of the last cycle's charge, from the falling ckd edge
meas tran drawn_before find drawn at=18.95n
let half_drawn = drawn_before + cycle / 2
let half_swing = v(ckd)[0] / 2
meas tran edge when v(ckd)=$&half_swing fall=10
meas tran middle when drawn=$&half_drawn

let charge_pc = 1e12 * charge / 5
let charge_ratio = charge_pc / flow_charge_pc
let falling_share = falling / cycle
let middle_ps = 1e12 * (middle - edge)
let peak_ma = 1e3 * peak
echo "charge_pc = $&charge_pc"
echo "flow_charge_pc = $&flow_charge_pc"
echo "charge_ratio = $&charge_ratio"
echo "falling_share = $&falling_share"
echo "middle_ps = $&middle_ps"
echo "peak_ma = $&peak_ma"
.endc
.end

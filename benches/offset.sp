locfa comparator offset by dc bisection
.include $ROOT/ip/locfa_pd.sp
.include $ROOT/ip/locfa_clock.sp
.include $ROOT/ip/locfa_bias.sp
.include $ROOT/ip/locfa_slice.sp

.param vcm=0.96 period=2n
.options klu method=trap reltol=1e-4

* supplies on a shared 0.5 ohm bench ground
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
rground avss 0 0.5

* ladder segment at mid-scale, 20 mv across the slice
vlad_lo lad_lo 0 {vcm - 0.01}
vlad_hi lad_hi 0 {vcm + 0.01}

* input, stepped by alter on vdiff
vcm vin_cm 0 {vcm}
vdiff vin_src vin_cm dc 0
rvin vin_src vin 50

* clock, 60 ps edges through 50 ohm, rising edges on odd ns
vclkp clkp_src 0 pulse(0 1.2 {period/2 - 30p} 60p 60p {period/2 - 60p} {period})
vclkn clkn_src 0 pulse(1.2 0 {period/2 - 30p} 60p 60p {period/2 - 60p} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)
rpd pd_src pdin 50

xpd pdin pd pdb avdd avss locfa_pd
xclock clkp clkn pd ck ckb ckd avdd avss dvdd locfa_clock
xbias pd pdb ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss locfa_bias
xdut vin tap lad_lo lad_hi ib0 ck ckb pd pdb t avdd avss locfa_slice

* the other bias outputs feed their own diode loads
.subckt leg ib avss
xleg ib ib avss avss sg13_lv_nmos w=4u l=0.5u
.ends leg
xleg1 ib1 avss leg
xleg2 ib2 avss leg
xleg3 ib3 avss leg
xleg4 ib4 avss leg
xleg5 ib5 avss leg
xleg6 ib6 avss leg
xleg7 ib7 avss leg
xleg8 ib8 avss leg
xleg9 ib9 avss leg
xleg10 ib10 avss leg
xleg11 ib11 avss leg
xleg12 ib12 avss leg
xleg13 ib13 avss leg
xleg14 ib14 avss leg
xleg15 ib15 avss leg
xleg16 ib16 avss leg

* t drives an encoder input and its wire
ct t 0 25f

.control
set num_threads=1
save v(t) v(tap) v(vin_cm) v(xdut.pre_p) v(xdut.pre_n)

* 8 steps over +/-20 mv, to 156 uv, inside one transient, after a lead-in that lets the
* bias start. The span holds more than six times the 3 mV sigma, and a threshold
* outside it fails.
* vdiff is moved by alter at a falling clock edge while the run is paused,
* never by alterparam and reset, because a reset draws the mismatch again and each
* step would test another comparator. A step's three samples are read from t in
* the hold phase, two cycles after each sampling edge.
let lead = 14n
let length = 10n
let low = -0.02
let high = 0.02
let step = 0
let middle = (low + high) / 2
alter vdiff dc = $&middle
let until = lead + length
stop when time > $&until

* a largest step of 100 ps stopped one mismatch draw with 'timestep too small'
* as the bias boost window closed, so the step is held to 50 ps
tran 10p 94n 0 50p

while step < 8
  let start = lead + length * step
  let at1 = start + 4.8n
  let at2 = start + 6.8n
  let at3 = start + 8.8n
  let at_preamp = start + 7.5n
  let stop_at = start + length
  meas tran first find v(t) at=$&at1
  meas tran second find v(t) at=$&at2
  meas tran third find v(t) at=$&at3
  meas tran vtap avg v(tap) from=$&start to=$&stop_at
  meas tran common find v(vin_cm) at=$&start
  meas tran preamp find v(xdut.pre_p) at=$&at_preamp
  meas tran preamn find v(xdut.pre_n) at=$&at_preamp
  let spread = preamp - preamn
  echo "bisect: $&step $&middle $&first $&second $&third $&vtap $&common $&spread"
  let ones = (first gt 0.6) + (second gt 0.6) + (third gt 0.6)
  if ones > 1.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step < 8
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    delete all
    let until = lead + length * (step + 1)
    if step < 7
      stop when time > $&until
    end
    resume
  end
end
.endc
.end

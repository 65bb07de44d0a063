locfa comparator threshold by dc bisection of vin inside one transient
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

.options rshunt=1e12

* the encoder's current proxy, as on the ripple ramps
.include $ROOT/ip/locfa_encoder_proxy.sp
xencoder_proxy ckd dvdd avss locfa_encoder_proxy

vavdd avdd 0 {vdd}

* as the converter decks, and 1e-4 where the calibration checks this reference
.options reltol=1e-3

* stepped by alter while the transient is paused
vvin vin_src 0 dc 0.96

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
set comparator = 8
set node = t8
let tap = 0.80 + 0.02 * $comparator
save v(vin) v(x1.ck) v(x1.tap4) v(x1.tap8) v(x1.tap12) v($node)

* 10 steps of 10 ns over tap +/-25.6 mv after a 20 ns lead-in. vin is stepped at a
* falling clock edge and decided on the next three sampling edges, each read in
* the hold phase of its hold latch. alter without reset keeps the mismatch draw.
let lead_in = 20n
let low = -0.0256
let high = 0.0256
let step = 0
let middle = 0
let level = tap + middle
alter vvin dc = $&level
let until = lead_in + 10n
stop when time > $&until
tran 10p 120n 0 50p

while step < 10
  let start = lead_in + 10n * step
  let at1 = start + 4.6n
  let at2 = start + 6.6n
  let at3 = start + 8.6n
  meas tran first find v($node) at=$&at1
  meas tran second find v($node) at=$&at2
  meas tran third find v($node) at=$&at3
  echo "bisect: $&step $&level $&first $&second $&third"
  let ones = (first gt 0.6) + (second gt 0.6) + (third gt 0.6)
  if ones > 1.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step < 10
    let middle = (low + high) / 2
    let level = tap + middle
    alter vvin dc = $&level
    delete all
    let until = lead_in + 10n * (step + 1)
    if step < 9
      stop when time > $&until
    end
    resume
  end
end

* ladder taps at the start, as in the ripple bench
meas tran tap4 find v(x1.tap4) at=0
meas tran tap8 find v(x1.tap8) at=0
meas tran tap12 find v(x1.tap12) at=0
let tap4_uv = 1e6 * (tap4 - 0.88)
let tap8_uv = 1e6 * (tap8 - 0.96)
let tap12_uv = 1e6 * (tap12 - 1.04)
echo "fingerprint: $&tap4_uv $&tap8_uv $&tap12_uv"

let vin = v(vin)
let ck = v(x1.ck)
let decision = v($node)
set wr_singlescale
set wr_vecnames
wrdata bisection.txt vin ck decision
.endc
.end

locfa ladder taps against a still vin, clean and under a 50 mvpp 250 mhz square wave on avdd
.include $ROOT/ip/locfa_core.sp
.include $ROOT/benches/converter.inc

* ripple edges 100 ps before the rising sampling edges (odd ns), as in the
* ripple bench's second alignment
.param ripple=0
vavdd avdd 0 pulse({vdd - ripple} {vdd + ripple} 0.875n 50p 50p 1.95n 4n)

vvin vin_src 0 0.97

* pd released at t = 0
vpd pd_src 0 pwl(0 {dvdd} 100p 0)

.control
set num_threads=1
let first = 10
let count = 10
let taps = 17

* clean supply
save v(vin) v(x1.ck) v(dvdd) v(refb_s) v(reft_s) v(x1.tap1) v(x1.tap2) v(x1.tap3) v(x1.tap4) v(x1.tap5) v(x1.tap6) v(x1.tap7) v(x1.tap8) v(x1.tap9) v(x1.tap10) v(x1.tap11) v(x1.tap12) v(x1.tap13) v(x1.tap14) v(x1.tap15)
tran 10p 40n 0 20p

* vin and every tap at the slice clock's rising edges after 20 ns, with the
* sensed reference ends as taps 0 and 16
* a failed meas or let keeps its old value, so every edge is checked to lie
* after its search start and every shift starts from a value no run can give
let missing = 0
let half = v(dvdd)[0]/2
let vin_clean = vector(count)
let tap_clean = vector(count*taps)
let n = 0
while n < count
  let start = (2*(first + n) + 0.5)*1n
  meas tran edge when v(x1.ck)=$&half rise=1 from=$&start
  let missing = missing + (edge lt start)
  meas tran level find v(vin) at=$&edge
  let vin_clean[n] = level
  let index = n*taps
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    set node = x1.tap$tap
    if $tap eq 0
      set node = refb_s
    end
    if $tap eq 16
      set node = reft_s
    end
    meas tran level find v($node) at=$&edge
    let tap_clean[index] = level
    let index = index + 1
  end
  let n = n + 1
end

* the same circuit and time step under the ripple
alterparam ripple = 0.025
reset
save v(vin) v(x1.ck) v(dvdd) v(refb_s) v(reft_s) v(x1.tap1) v(x1.tap2) v(x1.tap3) v(x1.tap4) v(x1.tap5) v(x1.tap6) v(x1.tap7) v(x1.tap8) v(x1.tap9) v(x1.tap10) v(x1.tap11) v(x1.tap12) v(x1.tap13) v(x1.tap14) v(x1.tap15)
tran 10p 40n 0 20p

* tap minus vin, rippled less clean, at each edge
let missing = 0
let half = v(dvdd)[0]/2
let largest = 0*vector(taps)
let n = 0
while n < count
  let start = (2*(first + n) + 0.5)*1n
  meas tran edge when v(x1.ck)=$&half rise=1 from=$&start
  let missing = missing + (edge lt start)
  meas tran vin_level find v(vin) at=$&edge
  let vin_shift = 1e3*(vin_level - tran1.vin_clean[n])
  let time_ns = 1e9*edge
  echo "edge $&time_ns ns: vin $&vin_shift mV"
  let index = n*taps
  let column = 0
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    set node = x1.tap$tap
    if $tap eq 0
      set node = refb_s
    end
    if $tap eq 16
      set node = reft_s
    end
    meas tran level find v($node) at=$&edge
    let shift = 1e9
    let shift = 1e3*(level - tran1.tap_clean[index]) - vin_shift
    if abs(shift) gt largest[column]
      let largest[column] = abs(shift)
    end
    if ($tap eq 4) or ($tap eq 8) or ($tap eq 12)
      echo "edge $&time_ns ns: tap$tap $&shift mV"
    end
    let index = index + 1
    let column = column + 1
  end
  let n = n + 1
end

let column = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let value = largest[column]
  echo "shift_tap{$tap}_mv = $&value"
  let column = column + 1
end
let worst = vecmax(largest)
if (tran1.missing + missing gt 0) or (worst ge 1e9)
  echo "error: sampling edges or shifts missing"
else
  echo "shift_mv = $&worst"
end
.endc
.end

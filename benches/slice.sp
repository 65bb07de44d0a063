locfa_slice block bench

.include $ROOT/ip/locfa_bias.sp
.include $ROOT/ip/locfa_slice.sp

.param period=2n
.param vref=0.96
.param small=2m large=20m switch=35.53n
.param offset=0 slope=0 center=0
.param pdstart={vdd}
.options method=gear reltol=1e-4

xdut vin tap lad_lo lad_hi ib ck ckb pd pdb t avdd avss locfa_slice

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* bias core, the other outputs into their own diode loads
xbias pd pdb ib_core ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss locfa_bias
vib ib_core ib 0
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

* pd released at t = 0
vpd pd_source 0 pwl(0 {pdstart} 60p 0)
vpdb pdb_source 0 pwl(0 {vdd-pdstart} 60p {vdd})
rpd pd_source pd 100
rpdb pdb_source pdb 100

* clock, rising edges at 0.53 ns + k period
vck ck_source 0 pulse(0 {vdd} 0.5n 60p 60p {period/2-60p} {period})
vckb ckb_source 0 pulse({vdd} 0 0.5n 60p 60p {period/2-60p} {period})
rck ck_source ck 10
rckb ckb_source ckb 10

* input, stepping at falling clock edges
* the sign alternates every cycle, and the step grows from small to large at switch,
* 12 cycles after pd release so that the bias core has settled
bvin vin_wave 0 v = {vref} + {offset} + {slope}*(time-{center})
+ + ({small} + ({large}-{small})*0.5*(1+tanh((time-{switch})/20p)))
+ * tanh(20*sin(pi*(time-1.53n)/{period}))
vac vin_wave vin_source dc 0 ac 1
rvin vin_source vin 50

* ladder ends through 750 ohm from tap +/- 0.16 V, so the tap sees about
* 400 ohm and 0.2 mA flows through both half-segments
vlad_lo lad_lo_source 0 {vref-0.16}
vlad_hi lad_hi_source 0 {vref+0.16}
rlad_lo lad_lo_source lad_lo 750
rlad_hi lad_hi_source lad_hi 750

* encoder input bridge and wire
ct t 0 25f

.control
set num_threads=1
set noaskquit
let period = 2n
let edge0 = 0.53n
let step = 5p
let first = 12
let window_start = edge0 + first*period
let window_end = window_start + 10*period
let ramp_first = first
let ramp_last = first + 47
let ramp_step = 0.5m
let ramp_slope = ramp_step/period
let ramp_center = edge0 + (ramp_first + ramp_last)/2*period
let ramp_stop = edge0 + (ramp_last + 2)*period
let tau_edge = edge0 + (first + 4)*period
let tau_stop = edge0 + (first + 5)*period

* decisions at the lowest, middle and highest tap
* 6 cycles at +/- 2 mV, then 6 at +/- 20 mV, the sign alternating every
* cycle. The sample of edge n is read from t just before edge n + 2.
let last = first + 11
let large_start = edge0 + (first + 6)*period
let quiet_high = edge0 + (first + 8)*period - 50p
let quiet_low = edge0 + (first + 9)*period - 50p
let stop = edge0 + (last + 2)*period
foreach level 80 96 112
  let vr = $level/100
  alterparam vref = $&vr
  alterparam small = 2m
  alterparam large = 20m
  alterparam offset = 0
  alterparam slope = 0
  reset
  save v(vin_wave) v(t) v(avdd) i(vavdd) i(vib) v(xdut.pre_p) v(xdut.pre_n)
  save @n.xdut.xpre_in.nsg13_lv_nmos[vds] @n.xdut.xpre_in.nsg13_lv_nmos[vdss]
  save @n.xdut.xpre_ref.nsg13_lv_nmos[vds] @n.xdut.xpre_ref.nsg13_lv_nmos[vdss]
  save v(xdut.l1_p) v(xdut.l1_n) v(xdut.l2_p) v(xdut.l2_n) v(xdut.l3_p) v(xdut.l3_n) v(xdut.dec)
  save @n.xdut.xpre_tail.nsg13_lv_nmos[ids] @n.xdut.xpre_tail.nsg13_lv_nmos[vds] @n.xdut.xpre_tail.nsg13_lv_nmos[vdss]
  save @n.xdut.xl1_tail.nsg13_lv_nmos[ids] @n.xdut.xl1_tail.nsg13_lv_nmos[vds] @n.xdut.xl1_tail.nsg13_lv_nmos[vdss]
  save @n.xdut.xl2_tail.nsg13_lv_nmos[ids] @n.xdut.xl2_tail.nsg13_lv_nmos[vds] @n.xdut.xl2_tail.nsg13_lv_nmos[vdss]
  save @n.xdut.xl3_tail.nsg13_lv_nmos[ids] @n.xdut.xl3_tail.nsg13_lv_nmos[vds] @n.xdut.xl3_tail.nsg13_lv_nmos[vdss]
  save @n.xdut.xcc_tail.nsg13_lv_nmos[ids] @n.xdut.xcc_copy.nsg13_lv_pmos[ids] @n.xdut.xcc_up.nsg13_lv_pmos[ids] @n.xdut.xcc_inv_p.nsg13_lv_pmos[ids]
  tran $&step $&stop
  let vdd = v(avdd)[0]
  set vdd_value = $&vdd

  * currents, levels and swings, averaged over ten settled cycles
  let ids_pre = @n.xdut.xpre_tail.nsg13_lv_nmos[ids]
  let ids_l1 = @n.xdut.xl1_tail.nsg13_lv_nmos[ids]
  let ids_l2 = @n.xdut.xl2_tail.nsg13_lv_nmos[ids]
  let ids_l3 = @n.xdut.xl3_tail.nsg13_lv_nmos[ids]
  let ids_cc = @n.xdut.xcc_tail.nsg13_lv_nmos[ids] + abs(@n.xdut.xcc_copy.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcc_up.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcc_inv_p.nsg13_lv_pmos[ids])
  meas tran current avg i(vavdd) from=$&window_start to=$&window_end
  meas tran ib_avg avg i(vib) from=$&window_start to=$&window_end
  meas tran pre_tail avg ids_pre from=$&window_start to=$&window_end
  meas tran l1_tail avg ids_l1 from=$&window_start to=$&window_end
  meas tran l2_tail avg ids_l2 from=$&window_start to=$&window_end
  meas tran l3_tail avg ids_l3 from=$&window_start to=$&window_end
  meas tran cc_high find ids_cc at=$&quiet_high
  meas tran cc_low find ids_cc at=$&quiet_low
  let pre_cm = (v(xdut.pre_p) + v(xdut.pre_n))/2
  meas tran pre_cm_avg avg pre_cm from=$&window_start to=$&window_end

  * pd state at t = 0, and the preamp tail reaching 98 % after release
  let pd_current = -i(vavdd)[0]
  let pd_t = v(t)[0]
  let settle_level = 0.98*pre_tail
  meas tran settle when ids_pre=$&settle_level rise=1

  * swings at the end of each latch's regeneration, with a 20 mV input
  let l1_diff = v(xdut.l1_p) - v(xdut.l1_n)
  let l2_diff = v(xdut.l2_p) - v(xdut.l2_n)
  let l3_diff = v(xdut.l3_p) - v(xdut.l3_n)
  let l1_end = edge0 + (first + 8)*period - period/2 - 50p
  let l2_end = edge0 + (first + 8)*period - 50p
  meas tran l1_swing find l1_diff at=$&l1_end
  meas tran l2_swing find l2_diff at=$&l2_end
  meas tran l3_swing find l3_diff at=$&l1_end

  * tail headroom late in ck low before edge 14, vin 20 mV below the tap
  let margin_pre = @n.xdut.xpre_tail.nsg13_lv_nmos[vds] - @n.xdut.xpre_tail.nsg13_lv_nmos[vdss]
  let margin_l1 = @n.xdut.xl1_tail.nsg13_lv_nmos[vds] - @n.xdut.xl1_tail.nsg13_lv_nmos[vdss]
  let margin_l2 = @n.xdut.xl2_tail.nsg13_lv_nmos[vds] - @n.xdut.xl2_tail.nsg13_lv_nmos[vdss]
  let margin_l3 = @n.xdut.xl3_tail.nsg13_lv_nmos[vds] - @n.xdut.xl3_tail.nsg13_lv_nmos[vdss]
  meas tran pre_margin find margin_pre at=$&quiet_high
  meas tran l1_margin find margin_l1 at=$&quiet_high
  meas tran l2_margin find margin_l2 at=$&quiet_high
  meas tran l3_margin find margin_l3 at=$&quiet_high

  * input pair out of saturation, least over the settled window
  let margin_in = @n.xdut.xpre_in.nsg13_lv_nmos[vds] - @n.xdut.xpre_in.nsg13_lv_nmos[vdss]
  let margin_ref = @n.xdut.xpre_ref.nsg13_lv_nmos[vds] - @n.xdut.xpre_ref.nsg13_lv_nmos[vdss]
  meas tran in_margin min margin_in from=$&window_start to=$&window_end
  meas tran ref_margin min margin_ref from=$&window_start to=$&window_end

  * cml-to-cmos delay, l3 crossing zero to dec at half supply
  let half = vdd/2
  meas tran cc_rise trig l3_diff val=0 rise=1 from=$&large_start targ v(xdut.dec) val=$&half rise=1 from=$&large_start
  meas tran cc_fall trig l3_diff val=0 fall=1 from=$&large_start targ v(xdut.dec) val=$&half fall=1 from=$&large_start

  let value = -1e6*current
  echo "current_tap{$level}_ua = $&value"
  let value = 1e6*ib_avg
  echo "ib_tap{$level}_ua = $&value"
  let value = 1e6*pre_tail
  echo "pre_tail_tap{$level}_ua = $&value"
  let value = 1e6*l1_tail
  echo "l1_tail_tap{$level}_ua = $&value"
  let value = 1e6*l2_tail
  echo "l2_tail_tap{$level}_ua = $&value"
  let value = 1e6*l3_tail
  echo "l3_tail_tap{$level}_ua = $&value"
  let value = 1e6*max(cc_high, cc_low)
  echo "cc_static_tap{$level}_ua = $&value"
  let value = 1e6*pd_current
  echo "pd_current_tap{$level}_ua = $&value"
  echo "pd_t_tap{$level}_v = $&pd_t"
  let value = 1e9*settle
  echo "settle_tap{$level}_ns = $&value"
  let value = vdd - pre_cm_avg
  echo "pre_drop_tap{$level}_v = $&value"
  let value = abs(l1_swing)
  echo "l1_swing_tap{$level}_v = $&value"
  let value = abs(l2_swing)
  echo "l2_swing_tap{$level}_v = $&value"
  let value = abs(l3_swing)
  echo "l3_swing_tap{$level}_v = $&value"
  let value = 1e12*max(cc_rise, cc_fall)
  echo "cc_delay_tap{$level}_ps = $&value"
  echo "pre_margin_tap{$level}_v = $&pre_margin"
  echo "l1_margin_tap{$level}_v = $&l1_margin"
  echo "l2_margin_tap{$level}_v = $&l2_margin"
  echo "l3_margin_tap{$level}_v = $&l3_margin"
  let value = min(in_margin, ref_margin)
  echo "pair_margin_tap{$level}_v = $&value"

  linearize v(vin_wave) v(t)
  let errors = 0
  let n = first
  while n le last
    let sample = floor((edge0 + n*period)/step + 0.5)
    let check = floor((edge0 + (n+2)*period - 100p)/step + 0.5)
    let want = v(vin_wave)[sample] gt vr
    let got = v(t)[check] gt $vdd_value/2
    if want ne got
      let errors = errors + 1
    end
    let n = n + 1
  end
  echo "errors_tap$level = $&errors"
end

* slow ramp across the middle tap, 0.5 mV per cycle over 48 cycles
alterparam vref = 0.96
alterparam small = 0
alterparam large = 0
alterparam offset = 0
alterparam slope = $&ramp_slope
alterparam center = $&ramp_center
reset
save v(vin_wave) v(t) v(avdd)
tran $&step $&ramp_stop
let vdd = v(avdd)[0]
set vdd_value = $&vdd
linearize v(vin_wave) v(t)
let flips = 0
let flip = 1
let previous = -1
let n = ramp_first
while n le ramp_last
  let sample = floor((edge0 + n*period)/step + 0.5)
  let check = floor((edge0 + (n+2)*period - 100p)/step + 0.5)
  let got = v(t)[check] gt $vdd_value/2
  if previous ge 0
    if got ne previous
      let flips = flips + 1
      if got eq 1
        let flip = v(vin_wave)[sample] - ramp_step/2 - 0.96
      end
    end
  end
  let previous = got
  let n = n + 1
end
let value = 1e3*flip
echo "flip_mv = $&value"
echo "ramp_flips = $&flips"
set flip_value = $&flip

* latch tau from l1 growing out of balance, input at the flip point
alterparam offset = $flip_value
alterparam slope = 0
reset
save v(xdut.l1_p) v(xdut.l1_n)
tran $&step $&tau_stop
let l1_size = abs(v(xdut.l1_p) - v(xdut.l1_n))
meas tran grow_small when l1_size=10m rise=1 from=$&tau_edge
meas tran grow_large when l1_size=50m rise=1 from=$&tau_edge
let value = 1e12*(grow_large - grow_small)/ln(5)
echo "l1_tau_ps = $&value"

* input pair out of saturation with vin at the tap, bias on and ck held low
alterparam offset = 0
alterparam pdstart = 0
foreach level 80 96 112
  let vr = $level/100
  alterparam vref = $&vr
  reset
  save v(vin) v(tap) v(avdd) v(xdut.pre_p) v(xdut.pre_n)
  save @n.xdut.xpre_in.nsg13_lv_nmos[vds] @n.xdut.xpre_in.nsg13_lv_nmos[vdss]
  save @n.xdut.xpre_ref.nsg13_lv_nmos[vds] @n.xdut.xpre_ref.nsg13_lv_nmos[vdss]
  op
  let margin_in = @n.xdut.xpre_in.nsg13_lv_nmos[vds] - @n.xdut.xpre_in.nsg13_lv_nmos[vdss]
  let margin_ref = @n.xdut.xpre_ref.nsg13_lv_nmos[vds] - @n.xdut.xpre_ref.nsg13_lv_nmos[vdss]
  let value = min(margin_in, margin_ref)
  echo "pair_balanced_margin_tap{$level}_v = $&value"
  let value = v(avdd) - (v(xdut.pre_p) + v(xdut.pre_n))/2
  echo "pre_balanced_drop_tap{$level}_v = $&value"
end

* preamp gain and bandwidth into l1 tracking at the middle tap
alterparam vref = 0.96
reset
save v(xdut.pre_p) v(xdut.pre_n) v(vin) v(tap) i(vib)
op
let value = 1e6*i(vib)
echo "ib_op_ua = $&value"
ac dec 20 10meg 20g
let gain = vm(xdut.pre_p, xdut.pre_n)/vm(vin, tap)
meas ac pre_gain find gain at=10meg
let gain_db = db(gain)
let corner_db = db(pre_gain) - 3
meas ac pre_bw when gain_db=corner_db fall=1
echo "pre_gain = $&pre_gain"
let value = pre_bw/1e9
echo "pre_bw_ghz = $&value"
.endc

.end

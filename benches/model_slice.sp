locfa_slice small-signal parameters for the converter model

.param period=2n vref=0.96 offset=0 phase=0 edge=0.4n
.param l1_cm={vdd - 0.2} l1_diff=0 l2_cm={vdd - 0.2} l2_diff=0.4 l3_cm={vdd - 0.2} l3_diff=0.4 held_start=0
.options method=gear reltol=1e-6 vntol=1u abstol=1f

xdut vin tap lad_lo lad_hi ib ck ckb pd pdb t avdd avss locfa_slice

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* bias core as in the converter, its other outputs into diode loads
xbias pd pdb ib ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss locfa_bias
.subckt diode_load ib avss
xdiode ib ib avss avss sg13_lv_nmos w=6u l=0.25u
.ends diode_load
xload1 ib1 avss diode_load
xload2 ib2 avss diode_load
xload3 ib3 avss diode_load
xload4 ib4 avss diode_load
xload5 ib5 avss diode_load
xload6 ib6 avss diode_load
xload7 ib7 avss diode_load
xload8 ib8 avss diode_load
xload9 ib9 avss diode_load
xload10 ib10 avss diode_load
xload11 ib11 avss diode_load
xload12 ib12 avss diode_load
xload13 ib13 avss diode_load
xload14 ib14 avss diode_load
xload15 ib15 avss diode_load
xload16 ib16 avss diode_load

* power-down released
vpd pd_source 0 0
vpdb pdb_source 0 {vdd}
rpd pd_source pd 100
rpdb pdb_source pdb 100

* clock, 60 ps edges through 50 ohm, first edge at edge + 30 ps
* phase 0 starts with ck low (l1 tracks), phase 1 with ck high (l1 regenerates)
vck ck_source 0 pulse({vdd * phase} {vdd * (1 - phase)} {edge} 60p 60p {period/2 - 60p} {period})
vckb ckb_source 0 pulse({vdd * (1 - phase)} {vdd * phase} {edge} 60p 60p {period/2 - 60p} {period})
rck ck_source ck 50
rckb ckb_source ckb 50

* input and ladder ends through their source resistances, held still
* the bench resistors are noiseless, so that .noise gives the slice alone
vin vin_source 0 dc {vref + offset} ac 1
rvin vin_source vin 50 noisy=0
vlad_lo lad_lo_source 0 {vref - 0.16}
vlad_hi lad_hi_source 0 {vref + 0.16}
rlad_lo lad_lo_source lad_lo 750 noisy=0
rlad_hi lad_hi_source lad_hi 750 noisy=0

* encoder input and its wire
ct t 0 25f

* latch and hold states at the start of each transient, also the first
* guesses of the operating points. A node that its input drives at the start
* is set to the value of that phase's operating point, because a held value
* that fights the driver stops the operating point at ss_cold. vntol stays
* at its default of 1 uV for the same reason.
.ic v(xdut.l1_p)={l1_cm + l1_diff/2} v(xdut.l1_n)={l1_cm - l1_diff/2}
.ic v(xdut.l2_p)={l2_cm + l2_diff/2} v(xdut.l2_n)={l2_cm - l2_diff/2}
.ic v(xdut.l3_p)={l3_cm + l3_diff/2} v(xdut.l3_n)={l3_cm - l3_diff/2}
.ic v(xdut.held)={held_start}
.nodeset v(xdut.l1_p)={l1_cm + l1_diff/2} v(xdut.l1_n)={l1_cm - l1_diff/2}
.nodeset v(xdut.l2_p)={l2_cm + l2_diff/2} v(xdut.l2_n)={l2_cm - l2_diff/2}
.nodeset v(xdut.l3_p)={l3_cm + l3_diff/2} v(xdut.l3_n)={l3_cm - l3_diff/2}
.nodeset v(xdut.held)={held_start}

.control
set num_threads=1
set noaskquit

* latch output level for the start values, small-signal limit at an edge,
* starting states and inputs
set level_a = 0.02
set start_limit = 0.01
set l1_small = 3e-6
set l1_large = 30e-6
set l2_small = 10e-6
set l2_large = 100e-6
set l3_small = 30e-6
set l3_large = 300e-6
set in_small = 20e-6
set in_large = 200e-6
set next_sample = -0.01

* operating point with ck low: l1 tracks, l2 decided, l3 tracks l2
op
let vdd = v(avdd)
set vdd_value = "$&vdd"
let value = (v(xdut.l1_p) + v(xdut.l1_n)) / 2
set cm1_low = "$&value"
let value = (v(xdut.l2_p) + v(xdut.l2_n)) / 2
set cm2_low = "$&value"
let value = abs(v(xdut.l2_p) - v(xdut.l2_n))
set swing2_low = "$&value"
let value = (v(xdut.l3_p) + v(xdut.l3_n)) / 2
set cm3_low = "$&value"
let value = abs(v(xdut.l3_p) - v(xdut.l3_n))
set swing3_low = "$&value"
let value = v(xdut.l1_p) - v(xdut.l1_n)
set track0_value = "$&value"

* preamp gain and bandwidth into l1
ac dec 20 1meg 100g
let pre = vm(xdut.pre_p, xdut.pre_n) / vm(vin, tap)
let into_l1 = vm(xdut.l1_p, xdut.l1_n) / vm(vin, tap)
meas ac m_pre_gain find pre at=10meg
meas ac m_track_gain find into_l1 at=10meg
let pre_db = db(pre)
let corner_db = db(m_pre_gain) - 3
meas ac m_pre_bw when pre_db=corner_db fall=1
set pre_gain_value = "$&m_pre_gain"
set track_gain_value = "$&m_track_gain"
let value = m_pre_bw / 1e9
set pre_bw_value = "$&value"

* input-referred noise that l1 holds when ck rises: its own output noise
* while tracking, band-limited by the preamp and l1 poles, integrated from
* 1 MHz (flicker below that acts as offset over a record) to 100 GHz and
* divided by the low-frequency gain from vin - tap to l1
noise v(xdut.l1_p, xdut.l1_n) vin dec 20 1meg 100g
let value = 1e6 * onoise_total / $track_gain_value
set noise_value = "$&value"

echo "pre_gain = $pre_gain_value"
echo "pre_bw_ghz = $pre_bw_value"
echo "noise_uv = $noise_value"

* operating point with ck high: l1 and l3 decided, l2 tracks l1
alterparam phase = 1
alterparam l1_diff = 0.4
reset
op
let value = (v(xdut.l1_p) + v(xdut.l1_n)) / 2
set cm1_high = "$&value"
let value = abs(v(xdut.l1_p) - v(xdut.l1_n))
set swing1_high = "$&value"
let value = (v(xdut.l2_p) + v(xdut.l2_n)) / 2
set cm2_high = "$&value"
let value = abs(v(xdut.l2_p) - v(xdut.l2_n))
set swing2_high = "$&value"
let value = (v(xdut.l3_p) + v(xdut.l3_n)) / 2
set cm3_high = "$&value"
let value = abs(v(xdut.l3_p) - v(xdut.l3_n))
set swing3_high = "$&value"
let value = v(xdut.held)
set held_high = "$&value"

* Each run starts in one clock phase with the latch under test set by .ic,
* and the edge that ends that phase comes 0.43 ns in. tau is the growth of
* that latch from 250 ps to 150 ps before the edge. The latches that are not
* measured are either decided or track a held input, so that nothing moves
* while tau is taken.
*   runs 1, 2   ck high, l3 from l3_small and l3_large, l1 and l2 decided
*   runs 3, 4   ck high, l1 from l1_small and l1_large, l3 decided; l2 starts
*               at the falling edge
*   runs 5, 6   ck low, l2 from l2_small and l2_large, l1 tracks the next
*               sample; l3 starts at the rising edge
*   runs 7, 8   ck low, l1 tracks in_small and in_large, l2 and l3 hold the
*               previous decision, the same as this one; l1 starts at the
*               rising edge
* A gain is the difference of two start values over the difference of their
* inputs, which removes the clock and kickback offsets that both runs share.
* A start value is the latch output taken when the first run of the two
* reaches level_a, carried back to the ck crossing with the latch's tau.
foreach run 1 2 3 4 5 6 7 8
  set large = 0
  if $run = 2
    set large = 1
  end
  if $run = 4
    set large = 1
  end
  if $run = 6
    set large = 1
  end
  if $run = 8
    set large = 1
  end

  * clock phase, input and starting states
  alterparam held_start = 0
  alterparam offset = $next_sample
  if $run < 5
    alterparam phase = 1
    alterparam held_start = $held_high
    alterparam l1_cm = $cm1_high
    alterparam l2_cm = $cm2_high
    alterparam l3_cm = $cm3_high
    alterparam l1_diff = $swing1_high
    alterparam l2_diff = $swing2_high
    alterparam l3_diff = $swing3_high
  else
    alterparam phase = 0
    alterparam l1_cm = $cm1_low
    alterparam l2_cm = $cm2_low
    alterparam l3_cm = $cm3_low
    alterparam l2_diff = 0
    alterparam l3_diff = 0
  end
  if $run < 3
    let amplitude = $l3_small + $large * ($l3_large - $l3_small)
    alterparam l3_diff = $&amplitude
  end
  if $run > 2
    if $run < 5
      let amplitude = $l1_small + $large * ($l1_large - $l1_small)
      alterparam l1_diff = $&amplitude
      alterparam l2_diff = 0
    end
  end
  if $run > 4
    if $run < 7
      let amplitude = $l2_small + $large * ($l2_large - $l2_small)
      alterparam l2_diff = $&amplitude
      set l2_start{$run} = "$&amplitude"
    end
  end
  if $run > 6
    let amplitude = $in_small + $large * ($in_large - $in_small)
    alterparam offset = $&amplitude
    alterparam l2_diff = $swing2_low
    alterparam l3_diff = $swing3_low
    alterparam held_start = $vdd_value
  end
  * l1 tracks vin - tap with its low-frequency gain
  if $run > 4
    let input = $next_sample
    if $run > 6
      let input = $in_small + $large * ($in_large - $in_small)
    end
    let track = $track0_value + $track_gain_value * input
    alterparam l1_diff = $&track
  end

  reset
  save v(ck) v(vin) v(tap) v(xdut.l1_p) v(xdut.l1_n) v(xdut.l2_p) v(xdut.l2_n) v(xdut.l3_p) v(xdut.l3_n) v(t)
  tran 2p 2n
  let half = $vdd_value / 2
  meas tran m_start when v(ck)=half cross=1
  meas tran m_end when v(ck)=half cross=2
  let early = m_start - 250p
  let late = m_start - 150p
  let l1 = v(xdut.l1_p) - v(xdut.l1_n)
  let l2 = v(xdut.l2_p) - v(xdut.l2_n)
  let l3 = v(xdut.l3_p) - v(xdut.l3_n)
  set plot{$run} = $curplot
  set start{$run} = "$&m_start"
  set end{$run} = "$&m_end"

  * tau of the latch that regenerates until the edge, and its output there
  set latch = 0
  if $run < 3
    meas tran m_early3 find l3 at=$&early
    meas tran m_late3 find l3 at=$&late
    let tau3 = 100p / ln(m_late3 / m_early3)
    set tau3_{$run} = "$&tau3"
  end
  if $run > 2
    if $run < 5
      meas tran m_early1 find l1 at=$&early
      meas tran m_late1 find l1 at=$&late
      let tau1 = 100p / ln(m_late1 / m_early1)
      let end1 = m_late1 * exp(150p / tau1)
      set tau1_{$run} = "$&tau1"
      set input2_{$run} = "$&end1"
      set latch = 2
    end
  end
  if $run > 4
    if $run < 7
      meas tran m_early2 find l2 at=$&early
      meas tran m_late2 find l2 at=$&late
      let tau2 = 100p / ln(m_late2 / m_early2)
      let end2 = m_late2 * exp(150p / tau2)
      set tau2_{$run} = "$&tau2"
      set input3_{$run} = "$&end2"
      set latch = 3
    end
  end
  if $run > 6
    let difference = v(vin) - v(tap)
    meas tran m_input find difference at=$&early
    set input1_{$run} = "$&m_input"
    set latch = 1
  end

  * the latch that starts regenerating at the edge, and its signed start
  if $latch > 0
    let own = l$latch
    let magnitude = abs(own)
    meas tran m_at_start find magnitude at=$&m_start
    meas tran m_a when magnitude=$level_a rise=1 from=$&m_start
    meas tran m_sign find own at=$&m_a
    set a{$run} = "$&m_a"
    set at_start{$run} = "$&m_at_start"
    if m_at_start > $start_limit
      echo "Error: run $run starts a regeneration at $&m_at_start V, above the small-signal limit of $start_limit V"
    end
  end
  if $run > 4
    let begin = $level_a * exp(-(m_a - m_start) / $tau3_value)
    if m_sign < 0
      let begin = -begin
    end
    set begin{$run} = "$&begin"
  end

  * time constants of l3, needed from here on
  if $run = 2
    let tau3 = ($tau3_1 + $tau3_2) / 2
    set tau3_value = "$&tau3"
  end
end

* time constants, each from two inputs a decade apart
foreach latch 1 2 3
  if $latch = 1
    let tau_small = $tau1_3
    let tau_large = $tau1_4
  end
  if $latch = 2
    let tau_small = $tau2_5
    let tau_large = $tau2_6
  end
  if $latch = 3
    let tau_small = $tau3_1
    let tau_large = $tau3_2
  end
  let spread = abs(tau_large / tau_small - 1)
  if spread > 0.05
    echo "Error: l$latch tau differs by $&spread between inputs a decade apart"
  end
  let value = 1e12 * tau_small
  echo "l{$latch}_tau_ps = $&value"
  let value = 1e12 * tau_large
  echo "l{$latch}_tau_large_ps = $&value"
  set tau{$latch}_value = "$&tau_small"
end

* gains
foreach latch 1 2 3
  if $latch = 1
    set small_plot = $plot7
    set large_plot = $plot8
    let first_a = min($a7, $a8)
    let start_time = $start8
    let end_time = $end8
    let step_input = $input1_8 - $input1_7
    let tau = $tau1_value
  end
  if $latch = 2
    set small_plot = $plot3
    set large_plot = $plot4
    let first_a = min($a3, $a4)
    let start_time = $start4
    let end_time = $end4
    let step_input = $input2_4 - $input2_3
    let tau = $tau2_value
  end
  if $latch = 3
    set small_plot = $plot5
    set large_plot = $plot6
    let first_a = min($a5, $a6)
    let start_time = $start6
    let end_time = $end6
    let step_input = $input3_6 - $input3_5
    let tau = $tau3_value
  end
  set first_a_value = "$&first_a"
  set start_value = "$&start_time"
  set step_input_value = "$&step_input"
  set tau_value = "$&tau"
  let window = end_time - start_time
  set window_value = "$&window"
  setplot $small_plot
  let own = v(xdut.l{$latch}_p) - v(xdut.l{$latch}_n)
  meas tran m_small find own at=$first_a_value
  set own_small = "$&m_small"
  setplot $large_plot
  let own = v(xdut.l{$latch}_p) - v(xdut.l{$latch}_n)
  meas tran m_large find own at=$first_a_value
  let step_own = m_large - $own_small
  let gain = step_own * exp(-($first_a_value - $start_value) / $tau_value) / $step_input_value
  echo "l{$latch}_gain = $&gain"
  let value = 1e12 * $window_value
  echo "l{$latch}_window_ps = $&value"
  set gain{$latch}_value = "$&gain"
  if $latch = 3
    set l3_step_own = "$&step_own"
    set l3_first_a = $first_a_value
  end
end

* consistency: the difference of the l2 states set at the start of runs 5
* and 6, grown with l2's tau to the ck crossing and carried through l3's
* gain and tau, against the difference of l3 measured when the first of the
* two reaches level_a
let predicted = ($l2_start6 - $l2_start5) * exp($start6 / $tau2_value) * $gain3_value * exp(($l3_first_a - $start6) / $tau3_value)
let ratio = predicted / $l3_step_own
echo "chain_ratio = $&ratio"
if abs(ratio - 1) > 0.2
  echo "Error: gains and time constants predict the l3 difference within a ratio of $&ratio"
end

.endc

.end

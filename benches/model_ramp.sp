locfa comparator threshold on the converter's ramp, one slice

.param vcm=0.96 period=2n
* integrated as the converter decks are, whose thresholds this ramp stands for
.options klu method=gear reltol=1e-3 xtrtol=7

* supplies on a shared 0.5 ohm bench ground
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
rground avss 0 0.5

* ladder segment around vcm, 20 mv across the slice
vlad_lo lad_lo 0 {vcm - 0.01}
vlad_hi lad_hi 0 {vcm + 0.01}

* the converter's ramp slope, 5.6 mv per sample, across +/-56 mv of the tap. 850 ohm
* is the 50 ohm source shared by 17 slices, so that this slice's own kick moves vin
* as the kicks of all 17 move it in the converter.
vcm vin_cm 0 {vcm}
vramp vin_src vin_cm pwl(0 -0.056 16n -0.056 56n 0.056)
rvin vin_src vin 850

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
save v(t) v(vin) v(tap) v(ck) v(xdut.l1_p) v(xdut.l1_n)
tran 10p 60n 0 50p

* vin is written against the tap, so that a threshold reads as its shift
let vin = v(vin) - v(tap)
let ck = v(ck)
let t0 = v(t)
let l1_0 = v(xdut.l1_p) - v(xdut.l1_n)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin ck t0 l1_0
.endc
.end

.subckt locfa_encoder_proxy ckd dvdd dvss

* The encoder runs in d_cosim and draws no current, so this cell draws its charge per
* cycle from dvdd instead (3.29 pC, the routed encoder at the typical library with
* random t). Each falling ckd edge charges two cap_cmim, and the rising edge empties
* them into dvss.

* clock input
xinn ckb ckd dvss dvss sg13_lv_nmos w=1u l=0.13u ; about 6 fF on ckd, like a clock root buffer
xinp ckb ckd dvdd dvdd sg13_lv_pmos w=2u l=0.13u ; as above

* registers and clock tree
xregdn regd ckb dvss dvss sg13_lv_nmos w=2u l=0.13u ; weak predriver, so the driver turns on over about 100 ps
xregdp regd ckb dvdd dvdd sg13_lv_pmos w=4u l=0.13u ; as above
xregn reg regd dvss dvss sg13_lv_nmos w=16u l=0.13u ng=4 ; empties reg well inside the high half cycle
xregp reg regd dvdd dvdd sg13_lv_pmos w=56u l=0.13u ng=8 ; reg within 1% of dvdd before ckd rises at ss_cold
xregc reg dvss cap_cmim w=37.1u l=37.1u ; 2.07 pF, trimmed so that the whole proxy draws 3.29 pC per cycle at tt

* logic
xlogan loga regd dvss dvss sg13_lv_nmos w=0.5u l=0.13u ; two slow stages put the logic 80 ps after the registers
xlogap loga regd dvdd dvdd sg13_lv_pmos w=1u l=0.13u ; as above
xlogbn logb loga dvss dvss sg13_lv_nmos w=1u l=0.13u ; as above
xlogbp logb loga dvdd dvdd sg13_lv_pmos w=2u l=0.13u ; as above
xlogn logic logb dvss dvss sg13_lv_nmos w=6u l=0.13u ; empties logic inside the high half cycle
xlogp logic logb dvdd dvdd sg13_lv_pmos w=24u l=0.13u ng=4 ; logic at dvdd before ckd rises at ss_cold
xlogc logic dvss cap_cmim w=15.5u l=15.5u ; 0.36 pF, the combinational share of the flow's power (14%)

.ends locfa_encoder_proxy

.subckt locfa_clock clkp clkn pd ck ckb ckd avdd avss dvdd

* pd gates at the clock inputs
* pd sits on the supply side of each stack, so a toggling clock pin moves no charge from avdd in pd
xgatep1 gatemid pd avdd avdd sg13_lv_pmos w=2.4u l=0.13u ; 4:1 over the nmos puts the threshold near mid-rail
xgatep2 ckin clkn gatemid avdd sg13_lv_pmos w=2.4u l=0.13u ; as above
xgaten1 ckin clkn avss avss sg13_lv_nmos w=0.6u l=0.13u ; small load on the 50 ohm clock source
xgaten2 ckin pd avss avss sg13_lv_nmos w=0.6u l=0.13u ; holds ckin low in pd
xgatebp1 gatebmid pd avdd avdd sg13_lv_pmos w=2.4u l=0.13u ; matched to the ck side
xgatebp2 ckbin clkp gatebmid avdd sg13_lv_pmos w=2.4u l=0.13u ; as above
xgatebn1 ckbin clkp avss avss sg13_lv_nmos w=0.6u l=0.13u ; as above
xgatebn2 ckbin pd avss avss sg13_lv_nmos w=0.6u l=0.13u ; as above

* second stage
* the ckb side takes pd again to park ckb high, and the ck side carries a dummy nor to match its delay
xsecp1 secmid avss avdd avdd sg13_lv_pmos w=4u l=0.13u ; dummy input, always on
xsecp2 ck2 ckin secmid avdd sg13_lv_pmos w=4u l=0.13u ; fan-out of about three
xsecn1 ck2 ckin avss avss sg13_lv_nmos w=1u l=0.13u ; as above
xsecn2 ck2 avss avss avss sg13_lv_nmos w=1u l=0.13u ; dummy input, always off
xsecbp1 secbmid pd avdd avdd sg13_lv_pmos w=4u l=0.13u ; matched to the ck side
xsecbp2 ckb2 ckbin secbmid avdd sg13_lv_pmos w=4u l=0.13u ; as above
xsecbn1 ckb2 ckbin avss avss sg13_lv_nmos w=1u l=0.13u ; as above
xsecbn2 ckb2 pd avss avss sg13_lv_nmos w=1u l=0.13u ; parks ckb2 low in pd

* predrivers
xck3n ck3 ck2 avss avss sg13_lv_nmos w=2u l=0.13u ; fan-out of three
xck3p ck3 ck2 avdd avdd sg13_lv_pmos w=4u l=0.13u ; as above
xckb3n ckb3 ckb2 avss avss sg13_lv_nmos w=2u l=0.13u ; as above
xckb3p ckb3 ckb2 avdd avdd sg13_lv_pmos w=4u l=0.13u ; as above
xck4n ck4 ck3 avss avss sg13_lv_nmos w=6u l=0.13u ng=2 ; fan-out of four into the drivers
xck4p ck4 ck3 avdd avdd sg13_lv_pmos w=12u l=0.13u ng=4 ; as above
xckb4n ckb4 ckb3 avss avss sg13_lv_nmos w=6u l=0.13u ng=2 ; as above
xckb4p ckb4 ckb3 avdd avdd sg13_lv_pmos w=12u l=0.13u ng=4 ; as above

* crossing alignment
xalignn ckb3 ck3 avss avss sg13_lv_nmos w=2u l=0.13u ; cross-coupled pair as strong as stage 3 pulls the phases together
xalignp ckb3 ck3 avdd avdd sg13_lv_pmos w=4u l=0.13u ; as above
xalignbn ck3 ckb3 avss avss sg13_lv_nmos w=2u l=0.13u ; as above
xalignbp ck3 ckb3 avdd avdd sg13_lv_pmos w=4u l=0.13u ; as above

* drivers
* each phase carries about 0.83 pF, 17 slices of 40 fF plus 150 fF of wire
xckn ck ck4 avss avss sg13_lv_nmos w=24u l=0.13u ng=8 ; 0.15 ns edges at the far slice at tt
xckp ck ck4 avdd avdd sg13_lv_pmos w=46u l=0.13u ng=16 ; the p:n ratio sets the crossing, within 4 ps from ss_cold to ff_hot
xckbn ckb ckb4 avss avss sg13_lv_nmos w=24u l=0.13u ng=8 ; as above
xckbp ckb ckb4 avdd avdd sg13_lv_pmos w=46u l=0.13u ng=16 ; as above

* encoder clock
* ckd is taken from the loaded ck rail, so its falling edge always follows the hold latch closing
xckd1n ckdmid ck avss avss sg13_lv_nmos w=1u l=0.13u ; small load on the ck rail
xckd1p ckdmid ck dvdd dvdd sg13_lv_pmos w=2u l=0.13u ; as above
xckd2n ckd ckdmid avss avss sg13_lv_nmos w=3u l=0.13u ; drives 100 fF of encoder clock tree
xckd2p ckd ckdmid dvdd dvdd sg13_lv_pmos w=6u l=0.13u ; as above

.ends locfa_clock

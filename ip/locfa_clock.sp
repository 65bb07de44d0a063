.subckt locfa_clock clkp clkn pd ck ckb ckd avdd avss dvdd

* pd gates at the clock inputs
xgatep1 gatemid pd avdd avdd sg13_lv_pmos w=2.4u l=0.13u
xgatep2 ckin clkn gatemid avdd sg13_lv_pmos w=2.4u l=0.13u
xgaten1 ckin clkn avss avss sg13_lv_nmos w=0.6u l=0.13u
xgaten2 ckin pd avss avss sg13_lv_nmos w=0.6u l=0.13u
xgatebp1 gatebmid pd avdd avdd sg13_lv_pmos w=2.4u l=0.13u
xgatebp2 ckbin clkp gatebmid avdd sg13_lv_pmos w=2.4u l=0.13u
xgatebn1 ckbin clkp avss avss sg13_lv_nmos w=0.6u l=0.13u
xgatebn2 ckbin pd avss avss sg13_lv_nmos w=0.6u l=0.13u

* second stage
xsecp1 secmid avss avdd avdd sg13_lv_pmos w=4u l=0.13u
xsecp2 ck2 ckin secmid avdd sg13_lv_pmos w=4u l=0.13u
xsecn1 ck2 ckin avss avss sg13_lv_nmos w=1u l=0.13u
xsecn2 ck2 avss avss avss sg13_lv_nmos w=1u l=0.13u
xsecbp1 secbmid pd avdd avdd sg13_lv_pmos w=4u l=0.13u
xsecbp2 ckb2 ckbin secbmid avdd sg13_lv_pmos w=4u l=0.13u
xsecbn1 ckb2 ckbin avss avss sg13_lv_nmos w=1u l=0.13u
xsecbn2 ckb2 pd avss avss sg13_lv_nmos w=1u l=0.13u

* predrivers
xck3n ck3 ck2 avss avss sg13_lv_nmos w=2u l=0.13u
xck3p ck3 ck2 avdd avdd sg13_lv_pmos w=4u l=0.13u
xckb3n ckb3 ckb2 avss avss sg13_lv_nmos w=2u l=0.13u
xckb3p ckb3 ckb2 avdd avdd sg13_lv_pmos w=4u l=0.13u
xck4n ck4 ck3 avss avss sg13_lv_nmos w=6u l=0.13u ng=2
xck4p ck4 ck3 avdd avdd sg13_lv_pmos w=12u l=0.13u ng=4
xckb4n ckb4 ckb3 avss avss sg13_lv_nmos w=6u l=0.13u ng=2
xckb4p ckb4 ckb3 avdd avdd sg13_lv_pmos w=12u l=0.13u ng=4

* crossing alignment
xalignn ckb3 ck3 avss avss sg13_lv_nmos w=2u l=0.13u
xalignp ckb3 ck3 avdd avdd sg13_lv_pmos w=4u l=0.13u
xalignbn ck3 ckb3 avss avss sg13_lv_nmos w=2u l=0.13u
xalignbp ck3 ckb3 avdd avdd sg13_lv_pmos w=4u l=0.13u

* drivers
xckn ck ck4 avss avss sg13_lv_nmos w=24u l=0.13u ng=8
xckp ck ck4 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=16
xckbn ckb ckb4 avss avss sg13_lv_nmos w=24u l=0.13u ng=8
xckbp ckb ckb4 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=16

* encoder clock
xckd1n ckdmid ck avss avss sg13_lv_nmos w=1u l=0.13u
xckd1p ckdmid ck dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xckd2n ckd ckdmid avss avss sg13_lv_nmos w=3u l=0.13u
xckd2p ckd ckdmid dvdd dvdd sg13_lv_pmos w=6u l=0.13u

.ends locfa_clock

.subckt locfa_bias pd pdb ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss

* beta multiplier
xmirn ng pg avdd avdd sg13_lv_pmos w=2u l=0.25u
xmirp pg pg avdd avdd sg13_lv_pmos w=2u l=0.25u
xdiode ng ng avss avss sg13_lv_nmos w=2u l=0.25u
xdegen pg ng src avss sg13_lv_nmos w=2u l=0.25u m=4
xres src avss avss rsil w=1u l=330u

* output mirror
xcopy bias ng avss avss sg13_lv_nmos w=2u l=0.25u m=2
xbias bias bias avdd avdd sg13_lv_pmos w=2u l=0.25u m=2

* wake-up boost
xboostsw boostsrc boost avss avss sg13_lv_nmos w=2u l=0.13u
xboost bias ng boostsrc avss sg13_lv_nmos w=2u l=0.25u m=4
xdelayr pdb delay avss rppd w=0.5u l=50u
xdelayc delay avss cap_cmim w=10u l=10u
xdelayrst delay pd avss avss sg13_lv_nmos w=1u l=0.13u
xdelayn1 delay_n delay avss avss sg13_lv_nmos w=0.3u l=0.13u
xdelayp1 delay_n delay avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xdelayn2 late_n delay_n avss avss sg13_lv_nmos w=0.3u l=0.13u
xdelayp2 late_n delay_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xnorp1 normid pd avdd avdd sg13_lv_pmos w=1u l=0.13u
xnorp2 boost late_n normid avdd sg13_lv_pmos w=1u l=0.13u
xnorn1 boost pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xnorn2 boost late_n avss avss sg13_lv_nmos w=0.5u l=0.13u

* pd clamps
xclamppg pg pdb avdd avdd sg13_lv_pmos w=1u l=0.13u
xclampbias bias pdb avdd avdd sg13_lv_pmos w=2u l=0.13u
xclampng ng pd avss avss sg13_lv_nmos w=1u l=0.13u

* start-up
xstartp1 startmid pd avdd avdd sg13_lv_pmos w=1u l=0.13u
xstartp2 kick ng startmid avdd sg13_lv_pmos w=0.15u l=1u
xstartp3 fastmid late_n startmid avdd sg13_lv_pmos w=1u l=0.13u
xstartp4 kick ng fastmid avdd sg13_lv_pmos w=0.5u l=0.5u
xstartn1 kick pd avss avss sg13_lv_nmos w=0.3u l=0.13u
xstartn2 kick ng avss avss sg13_lv_nmos w=3u l=0.5u
xkick pg kick avss avss sg13_lv_nmos w=1u l=0.13u

* outputs
xout0 ib0 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout1 ib1 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout2 ib2 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout3 ib3 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout4 ib4 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout5 ib5 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout6 ib6 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout7 ib7 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout8 ib8 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout9 ib9 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout10 ib10 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout11 ib11 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout12 ib12 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout13 ib13 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout14 ib14 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout15 ib15 bias avdd avdd sg13_lv_pmos w=2u l=0.25u
xout16 ib16 bias avdd avdd sg13_lv_pmos w=2u l=0.25u

.ends locfa_bias

.subckt locfa_bias pd pdb ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss

* beta multiplier
xmirn ng pg avdd avdd sg13_lv_pmos w=8u l=1u ; 40 uA branch, long for supply rejection, the fast nmos side sets the start
xmirp pg pg avdd avdd sg13_lv_pmos w=8u l=1u ; as above
xdiode ng ng avss avss sg13_lv_nmos w=2u l=0.25u ; moderate inversion at 40 uA
xdegen pg ng src avss sg13_lv_nmos w=2u l=0.25u m=4 ; k = 4, about 0.1 V across the resistor at tt
xres src avss avss rsil w=1u l=330u ; 2.3 kohm sets 40 uA at tt

* output mirror
* a separate diode drives the 17 output gates, so their capacitance stays out of the core loop
xcopy bias ng avss avss sg13_lv_nmos w=2u l=0.25u m=2 ; 80 uA into the output diode
xbias bias bias avdd avdd sg13_lv_pmos w=3u l=0.4u m=2 ; 2:1 onto every output

* wake-up boost
* for about 3 ns after release the output diode carries three times its current, so every ib line
* charges its leg at about 120 uA. the window closes well before the legs reach their final level.
xboostsw boostsrc boost avss avss sg13_lv_nmos w=2u l=0.13u ; switch, wide so the mirror sets the boost
xboost bias ng boostsrc avss sg13_lv_nmos w=2u l=0.25u m=4 ; adds 160 uA at tt
xdelayr pdb delay avss rppd w=0.5u l=50u ; 26 kohm, with the capacitor a 3 ns window
xdelayc delay avss cap_cmim w=10u l=10u ; 150 fF
xdelayrst delay pd avss avss sg13_lv_nmos w=1u l=0.13u ; empties the window on every pd, so a short pd still gets a full boost
xdelayn1 delay_n delay avss avss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
xdelayp1 delay_n delay avdd avdd sg13_lv_pmos w=0.6u l=0.13u ; as above
xdelayn2 late_n delay_n avss avss sg13_lv_nmos w=0.3u l=0.13u ; as above
xdelayp2 late_n delay_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ; as above
xboostp1 boostmid pd avdd avdd sg13_lv_pmos w=1u l=0.13u ; nor of pd and late_n drives the switch
xboostp2 boost late_n boostmid avdd sg13_lv_pmos w=1u l=0.13u ; as above
xboostn1 boost pd avss avss sg13_lv_nmos w=0.5u l=0.13u ; as above
xboostn2 boost late_n avss avss sg13_lv_nmos w=0.5u l=0.13u ; as above

* pd clamps
xclamppg pg pdb avdd avdd sg13_lv_pmos w=1u l=0.13u ; holds the core off
xclampbias bias pdb avdd avdd sg13_lv_pmos w=2u l=0.13u ; holds every output off, ib = 0
xclampng ng pd avss avss sg13_lv_nmos w=1u l=0.13u ; holds the core off

* start-up
* the pull-up is cut by pd, so the start-up draws nothing against the clamps
xstartp1 startmid pd avdd avdd sg13_lv_pmos w=1u l=0.13u ; enable
xstartp2 kick ng startmid avdd sg13_lv_pmos w=0.15u l=1u ; weak path, under 2 uA while running
xstartp3 fastmid late_n startmid avdd sg13_lv_pmos w=1u l=0.13u ; fast path, only in the boost window
xstartp4 kick ng fastmid avdd sg13_lv_pmos w=0.5u l=0.5u ; raises kick within 0.2 ns of release
xstartn1 kick pd avss avss sg13_lv_nmos w=0.3u l=0.13u ; holds kick low in pd
xstartn2 kick ng avss avss sg13_lv_nmos w=3u l=0.5u ; drops kick as ng nears its working level
xkick pg kick avss avss sg13_lv_nmos w=1u l=0.13u ; pulls pg down hard, released as ng rises

* outputs
xout0 ib0 bias avdd avdd sg13_lv_pmos w=3u l=0.4u ; 40 uA at tt, 1.2 um2 keeps the bias node light, l = 0.4 um holds ib with 0.25 V across the device at ss_cold
xout1 ib1 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout2 ib2 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout3 ib3 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout4 ib4 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout5 ib5 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout6 ib6 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout7 ib7 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout8 ib8 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout9 ib9 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout10 ib10 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout11 ib11 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout12 ib12 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout13 ib13 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout14 ib14 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout15 ib15 bias avdd avdd sg13_lv_pmos w=3u l=0.4u
xout16 ib16 bias avdd avdd sg13_lv_pmos w=3u l=0.4u

.ends locfa_bias

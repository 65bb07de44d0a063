.subckt locfa_pd pdin pd pdb avdd avss

* schmitt input
xinputn1 input_low pdin avss avss sg13_lv_nmos w=3u l=0.13u ; strong pull-down, a 50 ps pulse must flip it at ss_cold
xinputn2 sensed_n pdin input_low avss sg13_lv_nmos w=3u l=0.13u ; as above
xinputn3 avdd sensed_n input_low avss sg13_lv_nmos w=0.8u l=0.13u ; hysteresis feedback
xinputp1 input_high pdin avdd avdd sg13_lv_pmos w=1.5u l=0.13u ; weak side, pd is caught on its rising edge
xinputp2 sensed_n pdin input_high avdd sg13_lv_pmos w=1.5u l=0.13u ; as above
xinputp3 avss sensed_n input_high avdd sg13_lv_pmos w=0.6u l=0.13u ; hysteresis feedback
xsensen sensed sensed_n avss avss sg13_lv_nmos w=0.8u l=0.13u ; drives the catch pull-down
xsensep sensed sensed_n avdd avdd sg13_lv_pmos w=2.4u l=0.13u ; fast rise into the catch stage

* catch stage
xcatchn catch sensed avss avss sg13_lv_nmos w=2.5u l=0.13u ; empties the catch node within a 50 ps pulse
xcatchp catch sensed avdd avdd sg13_lv_pmos w=0.3u l=0.2u ; slow recovery, widens a short pulse by about 0.2 ns
xcaughtn caught catch avss avss sg13_lv_nmos w=1u l=0.13u ; drives the rc pull-down
xcaughtp caught catch avdd avdd sg13_lv_pmos w=2u l=0.13u ; as above

* rc stretch
* the hold capacitor is emptied at once and refilled through the resistor, so every pulse ends at the same level
xholdn hold caught avss avss sg13_lv_nmos w=3u l=0.13u ; empties 100 fF in under 0.1 ns
xholdp charge caught avdd avdd sg13_lv_pmos w=2u l=0.13u ; switch, small against the resistor, off while pd is held
xholdr charge hold avss rppd w=0.5u l=14u ; 7.4 kohm, with the capacitor 1.2 ns minimum stretch at ff_hot
xholdc hold avss cap_cmim w=8.2u l=8.2u ; 100 fF

* schmitt on the rc node
xslown1 slow_low hold avss avss sg13_lv_nmos w=1u l=0.13u ; hysteresis keeps the slow rc edge clean
xslown2 stretched hold slow_low avss sg13_lv_nmos w=1u l=0.13u ; as above
xslown3 avdd stretched slow_low avss sg13_lv_nmos w=0.5u l=0.13u ; hysteresis feedback
xslowp1 slow_high hold avdd avdd sg13_lv_pmos w=2u l=0.13u ; as above
xslowp2 stretched hold slow_high avdd sg13_lv_pmos w=2u l=0.13u ; as above
xslowp3 avss stretched slow_high avdd sg13_lv_pmos w=1u l=0.13u ; hysteresis feedback

* output drivers
* each net carries about 1 pF: 17 slices of 40 fF switch gates, 300 fF of wire and the core, clock and encoder inputs
xpredriven drive_n stretched avss avss sg13_lv_nmos w=3u l=0.13u ; fan-out of four into both drivers
xpredrivep drive_n stretched avdd avdd sg13_lv_pmos w=6u l=0.13u ; as above
xpdn pd drive_n avss avss sg13_lv_nmos w=12u l=0.13u ng=4 ; 1 pF edge near 0.15 ns
xpdp pd drive_n avdd avdd sg13_lv_pmos w=24u l=0.13u ng=8 ; as above
xinvertn drive drive_n avss avss sg13_lv_nmos w=3u l=0.13u ; fan-out of four into the pdb driver
xinvertp drive drive_n avdd avdd sg13_lv_pmos w=6u l=0.13u ; as above
xpdbn pdb drive avss avss sg13_lv_nmos w=12u l=0.13u ng=4 ; 1 pF edge near 0.15 ns
xpdbp pdb drive avdd avdd sg13_lv_pmos w=24u l=0.13u ng=8 ; as above

.ends locfa_pd

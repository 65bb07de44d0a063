.subckt locfa_pd pdin pd pdb avdd avss

* schmitt input
xinn1 inlow pdin avss avss sg13_lv_nmos w=3u l=0.13u
xinn2 sensed_n pdin inlow avss sg13_lv_nmos w=3u l=0.13u
xinn3 avdd sensed_n inlow avss sg13_lv_nmos w=0.8u l=0.13u
xinp1 inhigh pdin avdd avdd sg13_lv_pmos w=1.5u l=0.13u
xinp2 sensed_n pdin inhigh avdd sg13_lv_pmos w=1.5u l=0.13u
xinp3 avss sensed_n inhigh avdd sg13_lv_pmos w=0.6u l=0.13u
xsensen sensed sensed_n avss avss sg13_lv_nmos w=0.8u l=0.13u
xsensep sensed sensed_n avdd avdd sg13_lv_pmos w=2.4u l=0.13u

* catch stage
xcatchn catch sensed avss avss sg13_lv_nmos w=2.5u l=0.13u
xcatchp catch sensed avdd avdd sg13_lv_pmos w=0.3u l=0.2u
xlatchn caught catch avss avss sg13_lv_nmos w=1u l=0.13u
xlatchp caught catch avdd avdd sg13_lv_pmos w=2u l=0.13u

* rc stretch
xholdn hold caught avss avss sg13_lv_nmos w=3u l=0.13u
xholdp charge caught avdd avdd sg13_lv_pmos w=2u l=0.13u
xholdr charge hold avss rppd w=0.5u l=14u
xholdc hold avss cap_cmim w=8.2u l=8.2u

* schmitt on the rc node
xrcn1 rclow hold avss avss sg13_lv_nmos w=1u l=0.13u
xrcn2 stretched hold rclow avss sg13_lv_nmos w=1u l=0.13u
xrcn3 avdd stretched rclow avss sg13_lv_nmos w=0.5u l=0.13u
xrcp1 rchigh hold avdd avdd sg13_lv_pmos w=2u l=0.13u
xrcp2 stretched hold rchigh avdd sg13_lv_pmos w=2u l=0.13u
xrcp3 avss stretched rchigh avdd sg13_lv_pmos w=1u l=0.13u

* output drivers
xpren drive_n stretched avss avss sg13_lv_nmos w=3u l=0.13u
xprep drive_n stretched avdd avdd sg13_lv_pmos w=6u l=0.13u
xpdn pd drive_n avss avss sg13_lv_nmos w=12u l=0.13u
xpdp pd drive_n avdd avdd sg13_lv_pmos w=24u l=0.13u
xmidn drive drive_n avss avss sg13_lv_nmos w=3u l=0.13u
xmidp drive drive_n avdd avdd sg13_lv_pmos w=6u l=0.13u
xpdbn pdb drive avss avss sg13_lv_nmos w=12u l=0.13u
xpdbp pdb drive avdd avdd sg13_lv_pmos w=24u l=0.13u

.ends locfa_pd

.subckt locfa_slice vin tap lad_lo lad_hi ib ck ckb pd pdb t avdd avss

* ladder half-segments
* 50 ohm each, 10 um wide for 0.2 mA and matching
xrlad_lo lad_lo tap avss rppd w=10u l=1.66u
xrlad_hi tap lad_hi avss rppd w=10u l=1.66u

* preamp
* 6 um2 per device for 2.3 mV pair sigma, gm/id near 15 at 100 uA
xpre_in pre_n vin pre_tail avss sg13_lv_nmos w=64u l=0.25u ng=4
xpre_ref pre_p tap pre_tail avss sg13_lv_nmos w=64u l=0.25u ng=4
* 2.3 kohm rsil, 0.25 V drop at ff_hot
xrpre_n avdd pre_n avss rsil w=0.5u l=165u
xrpre_p avdd pre_p avss rsil w=0.5u l=165u
* 200 uA, five times the reference
xpre_tail pre_tail pre_bias avss avss sg13_lv_nmos w=20u l=0.35u ng=8
* the latch tails kick nbias at every clock edge, so the preamp tail gets
* its own rc filter, 0.9 ns with its own gate
xrpre_bias nbias pre_bias avss rppd w=0.5u l=40u
* estimated wire load, preamp to l1
cw_pre_n pre_n avss 3f
cw_pre_p pre_p avss 3f

* l1, regenerates while ck is high
* 1 um2 devices keep l1 within 2 mV referred to vin
xl1_track_n l1_n pre_p l1_track avss sg13_lv_nmos w=3u l=0.2u
xl1_track_p l1_p pre_n l1_track avss sg13_lv_nmos w=3u l=0.2u
xl1_cross_n l1_n l1_p l1_cross avss sg13_lv_nmos w=4u l=0.15u ng=2
xl1_cross_p l1_p l1_n l1_cross avss sg13_lv_nmos w=4u l=0.15u ng=2
* clock pair as switches, vgs near 0.8 V
xl1_clk_track l1_track ckb l1_tail avss sg13_lv_nmos w=6u l=0.13u
xl1_clk_latch l1_cross ck l1_tail avss sg13_lv_nmos w=6u l=0.13u
* 120 uA, three times the reference
xl1_tail l1_tail nbias avss avss sg13_lv_nmos w=18u l=0.25u ng=12
* 3.6 kohm rppd, 0.43 V swing at 120 uA
xrl1_n avdd l1_n avss rppd w=0.5u l=6.8u
xrl1_p avdd l1_p avss rppd w=0.5u l=6.8u
* estimated wire load, l1 to l2
cw_l1_n l1_n avss 3f
cw_l1_p l1_p avss 3f

* l2, regenerates while ck is low
* small devices, offset here is divided by the gain ahead
xl2_track_n l2_n l1_p l2_track avss sg13_lv_nmos w=2u l=0.13u
xl2_track_p l2_p l1_n l2_track avss sg13_lv_nmos w=2u l=0.13u
* neutralizing overlap caps, half the track width, cancel the kick of l2's
* old decision into l1 while l1 samples, which otherwise acts as hysteresis
xl2_neut_n l2_p l1_p l2_p avss sg13_lv_nmos w=1u l=0.13u
xl2_neut_p l2_n l1_n l2_n avss sg13_lv_nmos w=1u l=0.13u
xl2_cross_n l2_n l2_p l2_cross avss sg13_lv_nmos w=3u l=0.13u
xl2_cross_p l2_p l2_n l2_cross avss sg13_lv_nmos w=3u l=0.13u
xl2_clk_track l2_track ck l2_tail avss sg13_lv_nmos w=2u l=0.13u
xl2_clk_latch l2_cross ckb l2_tail avss sg13_lv_nmos w=2u l=0.13u
xl2_tail l2_tail nbias avss avss sg13_lv_nmos w=18u l=0.25u ng=12
xrl2_n avdd l2_n avss rppd w=0.5u l=6.8u
xrl2_p avdd l2_p avss rppd w=0.5u l=6.8u
* estimated wire load, l2 to l3
cw_l2_n l2_n avss 3f
cw_l2_p l2_p avss 3f

* l3, regenerates while ck is high
xl3_track_n l3_n l2_p l3_track avss sg13_lv_nmos w=3u l=0.13u
xl3_track_p l3_p l2_n l3_track avss sg13_lv_nmos w=3u l=0.13u
xl3_cross_n l3_n l3_p l3_cross avss sg13_lv_nmos w=3u l=0.13u
xl3_cross_p l3_p l3_n l3_cross avss sg13_lv_nmos w=3u l=0.13u
xl3_clk_track l3_track ckb l3_tail avss sg13_lv_nmos w=2u l=0.13u
xl3_clk_latch l3_cross ck l3_tail avss sg13_lv_nmos w=2u l=0.13u
xl3_tail l3_tail nbias avss avss sg13_lv_nmos w=18u l=0.25u ng=12
xrl3_n avdd l3_n avss rppd w=0.5u l=6.8u
xrl3_p avdd l3_p avss rppd w=0.5u l=6.8u
* estimated wire load, l3 to the level shifter
cw_l3_n l3_n avss 3f
cw_l3_p l3_p avss 3f

* cml to cmos
* the output is pulled both ways by mirrors, because l3 sits too high for a
* plain mirror-loaded pair to pull the inverter input below its threshold
xcc_in_p cc_p l3_p cc_tail avss sg13_lv_nmos w=0.45u l=0.13u
xcc_in_n cc_n l3_n cc_tail avss sg13_lv_nmos w=0.45u l=0.13u
* 24 uA, the tail and one mirror branch stay under 50 uA
xcc_tail cc_tail nbias avss avss sg13_lv_nmos w=2.75u l=0.35u
* near-minimum mirrors, the stage is limited by its own capacitance
xcc_load_p cc_p cc_p avdd avdd sg13_lv_pmos w=0.4u l=0.13u
xcc_load_n cc_n cc_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u
xcc_copy cc_mirror cc_p avdd avdd sg13_lv_pmos w=0.4u l=0.13u
xcc_sink_ref cc_mirror cc_mirror avss avss sg13_lv_nmos w=0.3u l=0.13u
* output copies at 2.5 times the current, no static current at either rail
xcc_up cc_out cc_n avdd avdd sg13_lv_pmos w=1u l=0.13u
xcc_sink cc_out cc_mirror avss avss sg13_lv_nmos w=0.75u l=0.13u
xcc_inv_n dec cc_out avss avss sg13_lv_nmos w=0.22u l=0.13u
xcc_inv_p dec cc_out avdd avdd sg13_lv_pmos w=0.9u l=0.13u

* hold latch, open while ck is high
xhl_pass_n dec ck held avss sg13_lv_nmos w=0.5u l=0.13u
xhl_pass_p dec ckb held avdd sg13_lv_pmos w=1u l=0.13u
xhl_inv_n held_n held avss avss sg13_lv_nmos w=0.5u l=0.13u
xhl_inv_p held_n held avdd avdd sg13_lv_pmos w=1u l=0.13u
xhl_fb_n keep held_n avss avss sg13_lv_nmos w=0.3u l=0.13u
xhl_fb_p keep held_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xhl_keep_n keep ckb held avss sg13_lv_nmos w=0.3u l=0.13u
xhl_keep_p keep ck held avdd sg13_lv_pmos w=0.6u l=0.13u
* output nor, t forced low in pd, 25 fF load
xhl_nor_n1 t held_n avss avss sg13_lv_nmos w=1u l=0.13u
xhl_nor_n2 t pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xhl_nor_p1 t_stack pd avdd avdd sg13_lv_pmos w=2u l=0.13u
xhl_nor_p2 t held_n t_stack avdd sg13_lv_pmos w=2u l=0.13u

* bias leg
* ib runs through the resistor to set the reference vds near the tails' own
* 40 uA reference, the tails copy its gate
xbias_ref bias_cas nbias avss avss sg13_lv_nmos w=6u l=0.25u ng=4
xbias_cas nbias ib bias_cas avss sg13_lv_nmos w=6u l=0.25u ng=4
* 8.7 kohm, 0.35 V at 40 uA
xrbias ib nbias avss rppd w=0.5u l=17u

* power-down clamps
xpd_ib ib pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xpd_nbias nbias pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xpd_cc_p cc_p pdb avdd avdd sg13_lv_pmos w=0.2u l=0.13u
xpd_cc_n cc_n pdb avdd avdd sg13_lv_pmos w=0.2u l=0.13u
xpd_cc_mirror cc_mirror pd avss avss sg13_lv_nmos w=0.2u l=0.13u
xpd_cc_out cc_out pdb avdd avdd sg13_lv_pmos w=0.2u l=0.13u

* estimated wire load, clock inputs
cw_ck ck avss 10f
cw_ckb ckb avss 10f

.ends locfa_slice

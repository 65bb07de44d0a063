.subckt locfa_slice vin tap lad_lo lad_hi ib ck ckb pd pdb t avdd avss

* ladder half-segments
* 12.5 ohm each, 0.8 mA. The low impedance lets the taps recover from the
* supply steps that the preamp outputs couple in through the input devices.
xrlad_lo lad_lo tap avss rppd w=20u l=0.69u
xrlad_hi tap lad_hi avss rppd w=20u l=0.69u

* preamp
* 19 um2 per device, 1.3 mV pair sigma, l = 0.3 um halves the length mismatch
xpre_in pre_n vin pre_tail avss sg13_lv_nmos w=64u l=0.3u ng=4
xpre_ref pre_p tap pre_tail avss sg13_lv_nmos w=64u l=0.3u ng=4
* 1.8 kohm rsil, gain near 3.4 at tt with the pair in saturation at the top tap at ff_hot
xrpre_n avdd pre_n avss rsil w=0.5u l=131u
xrpre_p avdd pre_p avss rsil w=0.5u l=131u
* 250 uA, longer than the bias reference so that the current stays within
* 5 % across corners, which holds the load drop under 0.26 V at ff_hot
xpre_tail pre_tail pre_bias pre_foot avss sg13_lv_nmos w=25u l=0.5u ng=8
* the latch tails kick nbias at every clock edge, so the preamp tail gate
* sits behind 10 kohm, about 1.3 ns with its own gate capacitance
xrpre_bias nbias pre_bias avss rppd w=0.5u l=19.5u

* l1, regenerates while ck is high
* 1.5 um2, 1.3 mV referred to vin behind the preamp
xl1_track_n l1_n pre_p l1_track avss sg13_lv_nmos w=5u l=0.3u
xl1_track_p l1_p pre_n l1_track avss sg13_lv_nmos w=5u l=0.3u
* 1.76 um2, holds gm/Id at the larger tail
xl1_cross_n l1_n l1_p l1_cross avss sg13_lv_nmos w=9.8u l=0.18u ng=2
xl1_cross_p l1_p l1_n l1_cross avss sg13_lv_nmos w=9.8u l=0.18u ng=2
* switches, the bottom row's full height, about 40 mV drop at the l1 tail
xl1_clk_track l1_track ckb l1_tail avss sg13_lv_nmos w=6u l=0.13u
xl1_clk_latch l1_cross ck l1_tail avss sg13_lv_nmos w=6u l=0.13u
* 210 uA at tt, 1.6 times the l2 and l3 tails, for tau under 110 ps at ff,
* 1.14 V and 105 C, where the bias current falls 12 % with the supply.
* Longer than the bias reference, so the tail current spans -16 % to +18 %
* across corners against -25 % to +32 % for the reference.
xl1_tail l1_tail nbias l1_foot avss sg13_lv_nmos w=23.2u l=0.35u ng=8
* 2.0 kohm rppd, 0.43 to 0.47 V swing across corners, 1 um wide for matching
xrl1_n avdd l1_n avss rppd w=1u l=7.5u
xrl1_p avdd l1_p avss rppd w=1u l=7.5u

* l2, regenerates while ck is low
* minimum length, offset here is divided by the gain ahead
xl2_track_n l2_n l1_p l2_track avss sg13_lv_nmos w=2u l=0.13u
xl2_track_p l2_p l1_n l2_track avss sg13_lv_nmos w=2u l=0.13u
* overlap capacitors of half the track width cancel the kick of l2's old
* decision into l1 while l1 samples, which otherwise acts as hysteresis
xl2_neut_n l2_p l1_p l2_p avss sg13_lv_nmos w=1u l=0.13u
xl2_neut_p l2_n l1_n l2_n avss sg13_lv_nmos w=1u l=0.13u
* tau near 60 ps
xl2_cross_n l2_n l2_p l2_cross avss sg13_lv_nmos w=3u l=0.13u
xl2_cross_p l2_p l2_n l2_cross avss sg13_lv_nmos w=3u l=0.13u
* switches, l2 and l3 stacks sit above the l1 one
xl2_clk_track l2_track ck l2_tail avss sg13_lv_nmos w=2u l=0.13u
xl2_clk_latch l2_cross ckb l2_tail avss sg13_lv_nmos w=2u l=0.13u
* 120 uA at tt, l1's tail length for the same spread
xl2_tail l2_tail nbias l2_foot avss sg13_lv_nmos w=14.5u l=0.35u ng=8
* 3.3 kohm rppd, 0.37 to 0.44 V swing across corners
xrl2_n avdd l2_n avss rppd w=0.5u l=6.2u
xrl2_p avdd l2_p avss rppd w=0.5u l=6.2u

* l3, regenerates while ck is high
* minimum length, tau near 75 ps into the level shifter
xl3_track_n l3_n l2_p l3_track avss sg13_lv_nmos w=3u l=0.13u
xl3_track_p l3_p l2_n l3_track avss sg13_lv_nmos w=3u l=0.13u
xl3_cross_n l3_n l3_p l3_cross avss sg13_lv_nmos w=3u l=0.13u
xl3_cross_p l3_p l3_n l3_cross avss sg13_lv_nmos w=3u l=0.13u
* switches, as l2
xl3_clk_track l3_track ckb l3_tail avss sg13_lv_nmos w=2u l=0.13u
xl3_clk_latch l3_cross ck l3_tail avss sg13_lv_nmos w=2u l=0.13u
* 120 uA at tt, l1's tail length for the same spread
xl3_tail l3_tail nbias l3_foot avss sg13_lv_nmos w=14.5u l=0.35u ng=8
* 3.6 kohm rppd, a larger swing than l2 steers the level shifter fully
xrl3_n avdd l3_n avss rppd w=0.5u l=6.8u
xrl3_p avdd l3_p avss rppd w=0.5u l=6.8u

* cml to cmos
* l3 sits too high for a mirror-loaded pair to pull the inverter input below
* its threshold, so the output is driven both ways by mirrors
* small pair, full steering with the 0.43 V input swing
xcc_in_p cc_p l3_p cc_tail avss sg13_lv_nmos w=0.45u l=0.13u
xcc_in_n cc_n l3_n cc_tail avss sg13_lv_nmos w=0.45u l=0.13u
* 36 uA at tt, so that a decision that l2 takes late still reaches the
* hold latch before ck falls at ss_cold. l = 0.7 um keeps 95 % of it there.
xcc_tail cc_tail nbias cc_foot avss sg13_lv_nmos w=4.7u l=0.7u
* near-minimum mirrors, the stage is limited by its own capacitance
xcc_load_p cc_p cc_p avdd avdd sg13_lv_pmos w=0.4u l=0.13u
xcc_load_n cc_n cc_n avdd avdd sg13_lv_pmos w=0.4u l=0.13u
xcc_copy cc_mirror cc_p avdd avdd sg13_lv_pmos w=0.4u l=0.13u
xcc_sink_ref cc_mirror cc_mirror avss avss sg13_lv_nmos w=0.27u l=0.13u
* output copies near 3 times, no static current at either rail
xcc_up cc_out cc_n avdd avdd sg13_lv_pmos w=1.1u l=0.13u
xcc_sink cc_out cc_mirror avss avss sg13_lv_nmos w=0.85u l=0.13u
* threshold raised toward the slower falling edge of cc_out, small to load it lightly
xcc_inv_n dec cc_out avss avss sg13_lv_nmos w=0.15u l=0.13u
xcc_inv_p dec cc_out avdd avdd sg13_lv_pmos w=0.7u l=0.13u

* hold latch, open while ck is high
* minimum logic, 2:1 for balanced edges
xhl_pass_n dec ck held avss sg13_lv_nmos w=0.5u l=0.13u
xhl_pass_p dec ckb held avdd sg13_lv_pmos w=1u l=0.13u
xhl_inv_n held_n held avss avss sg13_lv_nmos w=0.5u l=0.13u
xhl_inv_p held_n held avdd avdd sg13_lv_pmos w=1u l=0.13u
* weak keeper
xhl_fb_n keep held_n avss avss sg13_lv_nmos w=0.3u l=0.13u
xhl_fb_p keep held_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xhl_keep_n keep ckb held avss sg13_lv_nmos w=0.3u l=0.13u
xhl_keep_p keep ck held avdd sg13_lv_pmos w=0.6u l=0.13u
* output nor, sized for 25 fF, forces t low in pd
xhl_nor_n1 t held_n avss avss sg13_lv_nmos w=1u l=0.13u
xhl_nor_n2 t pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xhl_nor_p1 t_stack pd avdd avdd sg13_lv_pmos w=2u l=0.13u
xhl_nor_p2 t held_n t_stack avdd sg13_lv_pmos w=2u l=0.13u

* bias leg
* 40 uA reference, same length and finger width as the latch tails
xbias_ref bias_cas nbias bias_foot avss sg13_lv_nmos w=6u l=0.25u ng=4
* cascode, the resistor below its gate sets the reference vds near 0.33 V
* so that the short tails copy it closely
xbias_cas nbias ib bias_cas avss sg13_lv_nmos w=6u l=0.25u ng=4
* 8.8 kohm, 0.35 V at 40 uA
xrbias ib nbias avss rppd w=0.5u l=17u

* power-down switches
* each series switch is sized for about 12 mV at its own current, the
* reference included, so the mirror ratios hold, and minimum length leaks
* least at ff_hot
xpd_pre_foot pre_foot pdb avss avss sg13_lv_nmos w=25u l=0.13u ng=5
xpd_l1_foot l1_foot pdb avss avss sg13_lv_nmos w=19.2u l=0.13u ng=4
xpd_l2_foot l2_foot pdb avss avss sg13_lv_nmos w=12u l=0.13u ng=2
xpd_l3_foot l3_foot pdb avss avss sg13_lv_nmos w=12u l=0.13u ng=2
xpd_cc_foot cc_foot pdb avss avss sg13_lv_nmos w=3.6u l=0.13u
xpd_bias_foot bias_foot pdb avss avss sg13_lv_nmos w=4u l=0.13u
* gate clamps, minimum size, no current to sink
xpd_ib ib pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xpd_nbias nbias pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xpd_cc_p cc_p pdb avdd avdd sg13_lv_pmos w=0.2u l=0.13u
xpd_cc_n cc_n pdb avdd avdd sg13_lv_pmos w=0.2u l=0.13u
xpd_cc_mirror cc_mirror pd avss avss sg13_lv_nmos w=0.2u l=0.13u
xpd_cc_out cc_out pdb avdd avdd sg13_lv_pmos w=0.2u l=0.13u


.ends locfa_slice

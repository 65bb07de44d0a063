.subckt locfa_core vin reft_f reft_s refb_f refb_s clkp clkn pdin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ckd pdc avdd avss dvdd

* power-down, clock and bias
xpd pdin pdc pdb avdd avss locfa_pd
xclock clkp clkn pdc ck ckb ckd avdd avss dvdd locfa_clock
xbias pdc pdb ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 avdd avss locfa_bias

* comparator array, the ladder runs through every slice
xslice0 vin refb_s refb_f lad1 ib0 ck ckb pdc pdb t0 avdd avss locfa_slice
xslice1 vin tap1 lad1 lad2 ib1 ck ckb pdc pdb t1 avdd avss locfa_slice
xslice2 vin tap2 lad2 lad3 ib2 ck ckb pdc pdb t2 avdd avss locfa_slice
xslice3 vin tap3 lad3 lad4 ib3 ck ckb pdc pdb t3 avdd avss locfa_slice
xslice4 vin tap4 lad4 lad5 ib4 ck ckb pdc pdb t4 avdd avss locfa_slice
xslice5 vin tap5 lad5 lad6 ib5 ck ckb pdc pdb t5 avdd avss locfa_slice
xslice6 vin tap6 lad6 lad7 ib6 ck ckb pdc pdb t6 avdd avss locfa_slice
xslice7 vin tap7 lad7 lad8 ib7 ck ckb pdc pdb t7 avdd avss locfa_slice
xslice8 vin tap8 lad8 lad9 ib8 ck ckb pdc pdb t8 avdd avss locfa_slice
xslice9 vin tap9 lad9 lad10 ib9 ck ckb pdc pdb t9 avdd avss locfa_slice
xslice10 vin tap10 lad10 lad11 ib10 ck ckb pdc pdb t10 avdd avss locfa_slice
xslice11 vin tap11 lad11 lad12 ib11 ck ckb pdc pdb t11 avdd avss locfa_slice
xslice12 vin tap12 lad12 lad13 ib12 ck ckb pdc pdb t12 avdd avss locfa_slice
xslice13 vin tap13 lad13 lad14 ib13 ck ckb pdc pdb t13 avdd avss locfa_slice
xslice14 vin tap14 lad14 lad15 ib14 ck ckb pdc pdb t14 avdd avss locfa_slice
xslice15 vin tap15 lad15 lad16 ib15 ck ckb pdc pdb t15 avdd avss locfa_slice
xslice16 vin reft_s lad16 reft_f ib16 ck ckb pdc pdb t16 avdd avss locfa_slice

* ladder midpoint decoupling, 1.35 pf, returned to the refb force line because
* avss carries every avdd return current through the shared bench ground
xcmid tap8 refb_f cap_cmim w=30u l=30u

* estimated wire loads until the array is drawn
* slices on a 25 um pitch, the bias core at the slice 0 end, about 0.1 ff/um
cwire_vin vin avss 120f
cwire_ckd ckd avss 60f
cwire_pdc pdc avss 45f
cwire_pdb pdb avss 45f
cwire_ib0 ib0 avss 2.5f
cwire_ib1 ib1 avss 5f
cwire_ib2 ib2 avss 7.5f
cwire_ib3 ib3 avss 10f
cwire_ib4 ib4 avss 12.5f
cwire_ib5 ib5 avss 15f
cwire_ib6 ib6 avss 17.5f
cwire_ib7 ib7 avss 20f
cwire_ib8 ib8 avss 22.5f
cwire_ib9 ib9 avss 25f
cwire_ib10 ib10 avss 27.5f
cwire_ib11 ib11 avss 30f
cwire_ib12 ib12 avss 32.5f
cwire_ib13 ib13 avss 35f
cwire_ib14 ib14 avss 37.5f
cwire_ib15 ib15 avss 40f
cwire_ib16 ib16 avss 42.5f
.ends locfa_core

* three abutted slices, checked for DRC and LVS across their shared edges
.subckt locfa_slice_stack vin tap0 tap1 tap2 lad0 lad1 lad2 lad3 ib0 ib1 ib2 ck ckb pd pdb t0 t1 t2 avdd avss
xslice0 vin tap0 lad0 lad1 ib0 ck ckb pd pdb t0 avdd avss locfa_slice
xslice1 vin tap1 lad1 lad2 ib1 ck ckb pd pdb t1 avdd avss locfa_slice
xslice2 vin tap2 lad2 lad3 ib2 ck ckb pd pdb t2 avdd avss locfa_slice
.ends locfa_slice_stack

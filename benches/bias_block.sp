locfa_bias block bench, stand-in slice legs, far leg current after PD release and after a supply ramp

.include $ROOT/ip/locfa_pd.sp
.include $ROOT/ip/locfa_bias.sp

.options method=gear reltol=1e-4

* stand-in for the bias leg and tails of one slice, to be replaced by locfa_slice
* the cascode shares the mirror gate, because two stacked diodes leave the pmos output 70 mV at ss_cold
* tails are sized for 200, 3 x 120 and 50 uA, and the dummy gate brings the tail gate load to about 430 fF
.subckt slice_leg ib pd tail avss
xcascode ib ib mid avss sg13_lv_nmos w=16u l=0.13u
xmirror mid ib avss avss sg13_lv_nmos w=4u l=0.5u
xoff ib pd avss avss sg13_lv_nmos w=1u l=0.13u
xpreamp tail ib avss avss sg13_lv_nmos w=10.4u l=0.5u
xlatch1 rest ib avss avss sg13_lv_nmos w=6.3u l=0.5u
xlatch2 rest ib avss avss sg13_lv_nmos w=6.3u l=0.5u
xlatch3 rest ib avss avss sg13_lv_nmos w=6.3u l=0.5u
xconvert rest ib avss avss sg13_lv_nmos w=2.6u l=0.5u
xgatecap avss ib avss avss sg13_lv_nmos w=23u l=1u
vrest rest avss 0.35
.ends slice_leg

* release from PD, the pin falls at t = 0, bias core on its own supply
vavddr avddr 0 {vdd}
vcorer corer 0 {vdd}
vpdsrcr pdsrcr 0 pwl(0 {dvdd} 20p 0)
rpdsrcr pdsrcr pdinr 50
rgroundr avssr 0 0.5
xpdr pdinr pdr pdbr avddr avssr locfa_pd
* estimated pd and pdb load
cpdr pdr avssr 1p
cpdbr pdbr avssr 1p
xbiasr pdr pdbr ib0r ib1r ib2r ib3r ib4r ib5r ib6r ib7r ib8r ib9r ib10r ib11r ib12r ib13r ib14r ib15r ib16r corer avssr locfa_bias
vsenser ib16r farr 0
xleg0r ib0r pdr tail0r avssr slice_leg
xleg1r ib1r pdr tail1r avssr slice_leg
xleg2r ib2r pdr tail2r avssr slice_leg
xleg3r ib3r pdr tail3r avssr slice_leg
xleg4r ib4r pdr tail4r avssr slice_leg
xleg5r ib5r pdr tail5r avssr slice_leg
xleg6r ib6r pdr tail6r avssr slice_leg
xleg7r ib7r pdr tail7r avssr slice_leg
xleg8r ib8r pdr tail8r avssr slice_leg
xleg9r ib9r pdr tail9r avssr slice_leg
xleg10r ib10r pdr tail10r avssr slice_leg
xleg11r ib11r pdr tail11r avssr slice_leg
xleg12r ib12r pdr tail12r avssr slice_leg
xleg13r ib13r pdr tail13r avssr slice_leg
xleg14r ib14r pdr tail14r avssr slice_leg
xleg15r ib15r pdr tail15r avssr slice_leg
xleg16r farr pdr tail16r avssr slice_leg
* estimated wire load, 150 fF per ib line
cwire0r ib0r avssr 150f
cwire1r ib1r avssr 150f
cwire2r ib2r avssr 150f
cwire3r ib3r avssr 150f
cwire4r ib4r avssr 150f
cwire5r ib5r avssr 150f
cwire6r ib6r avssr 150f
cwire7r ib7r avssr 150f
cwire8r ib8r avssr 150f
cwire9r ib9r avssr 150f
cwire10r ib10r avssr 150f
cwire11r ib11r avssr 150f
cwire12r ib12r avssr 150f
cwire13r ib13r avssr 150f
cwire14r ib14r avssr 150f
cwire15r ib15r avssr 150f
cwire16r ib16r avssr 150f
vtail0r tail0r avssr 0.35
vtail1r tail1r avssr 0.35
vtail2r tail2r avssr 0.35
vtail3r tail3r avssr 0.35
vtail4r tail4r avssr 0.35
vtail5r tail5r avssr 0.35
vtail6r tail6r avssr 0.35
vtail7r tail7r avssr 0.35
vtail8r tail8r avssr 0.35
vtail9r tail9r avssr 0.35
vtail10r tail10r avssr 0.35
vtail11r tail11r avssr 0.35
vtail12r tail12r avssr 0.35
vtail13r tail13r avssr 0.35
vtail14r tail14r avssr 0.35
vtail15r tail15r avssr 0.35
vtail16r tail16r avssr 0.35

* supply ramp from zero in 1 ns with the PD pin low
vavdds avdds 0 pwl(0 0 1n {vdd})
vpdsrcs pdsrcs 0 0
rpdsrcs pdsrcs pdins 50
rgrounds avsss 0 0.5
xpds pdins pds pdbs avdds avsss locfa_pd
* estimated pd and pdb load
cpds pds avsss 1p
cpdbs pdbs avsss 1p
xbiass pds pdbs ib0s ib1s ib2s ib3s ib4s ib5s ib6s ib7s ib8s ib9s ib10s ib11s ib12s ib13s ib14s ib15s ib16s avdds avsss locfa_bias
vsenses ib16s fars 0
xleg0s ib0s pds tail0s avsss slice_leg
xleg1s ib1s pds tail1s avsss slice_leg
xleg2s ib2s pds tail2s avsss slice_leg
xleg3s ib3s pds tail3s avsss slice_leg
xleg4s ib4s pds tail4s avsss slice_leg
xleg5s ib5s pds tail5s avsss slice_leg
xleg6s ib6s pds tail6s avsss slice_leg
xleg7s ib7s pds tail7s avsss slice_leg
xleg8s ib8s pds tail8s avsss slice_leg
xleg9s ib9s pds tail9s avsss slice_leg
xleg10s ib10s pds tail10s avsss slice_leg
xleg11s ib11s pds tail11s avsss slice_leg
xleg12s ib12s pds tail12s avsss slice_leg
xleg13s ib13s pds tail13s avsss slice_leg
xleg14s ib14s pds tail14s avsss slice_leg
xleg15s ib15s pds tail15s avsss slice_leg
xleg16s fars pds tail16s avsss slice_leg
* estimated wire load, 150 fF per ib line
cwire0s ib0s avsss 150f
cwire1s ib1s avsss 150f
cwire2s ib2s avsss 150f
cwire3s ib3s avsss 150f
cwire4s ib4s avsss 150f
cwire5s ib5s avsss 150f
cwire6s ib6s avsss 150f
cwire7s ib7s avsss 150f
cwire8s ib8s avsss 150f
cwire9s ib9s avsss 150f
cwire10s ib10s avsss 150f
cwire11s ib11s avsss 150f
cwire12s ib12s avsss 150f
cwire13s ib13s avsss 150f
cwire14s ib14s avsss 150f
cwire15s ib15s avsss 150f
cwire16s ib16s avsss 150f
vtail0s tail0s avsss 0.35
vtail1s tail1s avsss 0.35
vtail2s tail2s avsss 0.35
vtail3s tail3s avsss 0.35
vtail4s tail4s avsss 0.35
vtail5s tail5s avsss 0.35
vtail6s tail6s avsss 0.35
vtail7s tail7s avsss 0.35
vtail8s tail8s avsss 0.35
vtail9s tail9s avsss 0.35
vtail10s tail10s avsss 0.35
vtail11s tail11s avsss 0.35
vtail12s tail12s avsss 0.35
vtail13s tail13s avsss 0.35
vtail14s tail14s avsss 0.35
vtail15s tail15s avsss 0.35
vtail16s tail16s avsss 0.35

* held in PD, bias core on its own supply
vavddh avddh 0 {vdd}
vcoreh coreh 0 {vdd}
vpdsrch pdsrch 0 {dvdd}
rpdsrch pdsrch pdinh 50
rgroundh avssh 0 0.5
xpdh pdinh pdh pdbh avddh avssh locfa_pd
* estimated pd and pdb load
cpdh pdh avssh 1p
cpdbh pdbh avssh 1p
xbiash pdh pdbh ib0h ib1h ib2h ib3h ib4h ib5h ib6h ib7h ib8h ib9h ib10h ib11h ib12h ib13h ib14h ib15h ib16h coreh avssh locfa_bias
vsenseh ib16h farh 0
xleg0h ib0h pdh tail0h avssh slice_leg
xleg1h ib1h pdh tail1h avssh slice_leg
xleg2h ib2h pdh tail2h avssh slice_leg
xleg3h ib3h pdh tail3h avssh slice_leg
xleg4h ib4h pdh tail4h avssh slice_leg
xleg5h ib5h pdh tail5h avssh slice_leg
xleg6h ib6h pdh tail6h avssh slice_leg
xleg7h ib7h pdh tail7h avssh slice_leg
xleg8h ib8h pdh tail8h avssh slice_leg
xleg9h ib9h pdh tail9h avssh slice_leg
xleg10h ib10h pdh tail10h avssh slice_leg
xleg11h ib11h pdh tail11h avssh slice_leg
xleg12h ib12h pdh tail12h avssh slice_leg
xleg13h ib13h pdh tail13h avssh slice_leg
xleg14h ib14h pdh tail14h avssh slice_leg
xleg15h ib15h pdh tail15h avssh slice_leg
xleg16h farh pdh tail16h avssh slice_leg
* estimated wire load, 150 fF per ib line
cwire0h ib0h avssh 150f
cwire1h ib1h avssh 150f
cwire2h ib2h avssh 150f
cwire3h ib3h avssh 150f
cwire4h ib4h avssh 150f
cwire5h ib5h avssh 150f
cwire6h ib6h avssh 150f
cwire7h ib7h avssh 150f
cwire8h ib8h avssh 150f
cwire9h ib9h avssh 150f
cwire10h ib10h avssh 150f
cwire11h ib11h avssh 150f
cwire12h ib12h avssh 150f
cwire13h ib13h avssh 150f
cwire14h ib14h avssh 150f
cwire15h ib15h avssh 150f
cwire16h ib16h avssh 150f
vtail0h tail0h avssh 0.35
vtail1h tail1h avssh 0.35
vtail2h tail2h avssh 0.35
vtail3h tail3h avssh 0.35
vtail4h tail4h avssh 0.35
vtail5h tail5h avssh 0.35
vtail6h tail6h avssh 0.35
vtail7h tail7h avssh 0.35
vtail8h tail8h avssh 0.35
vtail9h tail9h avssh 0.35
vtail10h tail10h avssh 0.35
vtail11h tail11h avssh 0.35
vtail12h tail12h avssh 0.35
vtail13h tail13h avssh 0.35
vtail14h tail14h avssh 0.35
vtail15h tail15h avssh 0.35
vtail16h tail16h avssh 0.35

.tran 5p 40n

.control
save i(vtail16r) i(vtail16s) i(vsenser) i(vcoreh) i(vcorer)
run
meas tran final_release avg i(vtail16r) from=36n to=40n
meas tran final_ramp avg i(vtail16s) from=36n to=40n
let error_release = abs(i(vtail16r) / final_release - 1)
let error_ramp = abs(i(vtail16s) / final_ramp - 1)
meas tran last_release when error_release=0.02 cross=last
meas tran last_ramp when error_ramp=0.02 cross=last
meas tran ib_far avg i(vsenser) from=36n to=40n
meas tran core_pd avg i(vcoreh) from=20n to=40n
meas tran supply_run avg i(vcorer) from=36n to=40n
let settle_release_ns = last_release * 1e9
let settle_ramp_ns = last_ramp * 1e9
let tail_ua = -final_release * 1e6
let ib_ua = ib_far * 1e6
let core_pd_na = -core_pd * 1e9
let overhead_ua = -supply_run * 1e6 - 17 * ib_ua
print settle_release_ns settle_ramp_ns tail_ua ib_ua overhead_ua core_pd_na
let settle_ns = max(settle_release_ns, settle_ramp_ns)
print settle_ns
.endc

.end

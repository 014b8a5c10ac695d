.subckt vco_core vctrl vbn vbf vdd vss
xmf ifine vctrl fine vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ fine device as in vco_core_fine.sp
xrs fine vss vss rppd w=2u l=26u $ 3.4k degeneration
xpfd ifine ifine vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror diode
xpfm vbf ifine vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with xpfd
xnf vbf vbf vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fine diode
xtie ifine vbn vss rppd w=1u l=10u $ ties the fine path to the band line, which must fail
.ends vco_core

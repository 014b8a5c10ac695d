.subckt vco_core hold vctrl vbn_ref v_low vbp vbn vbf o1p o1n vdd vss
xnd vbn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ band diode, must stay out of the fine path
xrf vbn vbn_filtered vss rhigh w=1u l=150u $ band filter, must stay out of the fine path
xmf ifine vctrl
+ fine vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ fine device, split over a continuation line
xrs fine vss vss rppd w=2u l=26u $ 3.4k degeneration as in the core
xpfd ifine ifine vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror diode
xpfm vbf ifine vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with xpfd
xnf vbf vbf vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fine diode, half the case cell's fine tail
x1 o1n o1p o1n o1p o1p o1n vbn vbf vbp vdd vss vco_cell
xc vss vbf vss vss sg13_lv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor on vbf, joins the fine path
.ends vco_core

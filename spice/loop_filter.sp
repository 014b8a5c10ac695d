.subckt loop_filter vctrl vss

* zero, 375 khz
xr vctrl zero vss rppd w=1u l=46.3u $ 11.9k, from the 175 mhz/v at the middle of the gains used and 60.1 ua
xc1a zero vss cap_cmim w=77u l=77u $ c1 is four squares of 8.9 pf, 35.6 pf in all
xc1b zero vss cap_cmim w=77u l=77u
xc1c zero vss cap_cmim w=77u l=77u
xc1d zero vss cap_cmim w=77u l=77u

* pole, 6 mhz
xc2 vctrl vss cap_cmim w=38u l=38u $ 2.18 pf, with about 0.2 pf of vctrl wiring and gates it makes c2 = c_total/16

cw_zero zero vss 10f $ wire
.ends loop_filter

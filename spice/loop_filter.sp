.subckt loop_filter vctrl vss

* zero, 375 khz
xr vctrl zero vss rppd w=1u l=55.3u $ 14.3k, from the measured 146 mhz/v and 60.1 ua
xc1a zero vss cap_cmim w=70.3u l=70.3u $ c1 is four squares of 7.42 pf, 29.7 pf in all
xc1b zero vss cap_cmim w=70.3u l=70.3u
xc1c zero vss cap_cmim w=70.3u l=70.3u
xc1d zero vss cap_cmim w=70.3u l=70.3u

* pole, 6 mhz
xc2 vctrl vss cap_cmim w=35.8u l=35.8u $ 1.93 pf, with about 60 ff of vctrl wiring and gates it makes c2 = c_total/16

cw_zero zero vss 10f $ wire
.ends loop_filter

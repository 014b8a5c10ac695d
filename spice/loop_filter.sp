.subckt loop_filter vctrl vss

* zero, 375 khz
xr vctrl zero vss rppd w=1u l=81.7u $ 21.5k, icp*r*kvco from the measured 97 mhz/v and 60 ua
xc1a zero vss cap_cmim w=57.3u l=57.3u $ c1 is four squares of 4.93 pf, 19.7 pf in all
xc1b zero vss cap_cmim w=57.3u l=57.3u
xc1c zero vss cap_cmim w=57.3u l=57.3u
xc1d zero vss cap_cmim w=57.3u l=57.3u

* pole, 6 mhz
xc2 vctrl vss cap_cmim w=28.8u l=28.8u $ 1.25 pf, with about 60 ff of vctrl wiring and gates it makes c2 = c_total/16

cw_zero zero vss 10f $ wire
.ends loop_filter

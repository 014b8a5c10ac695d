.subckt loop_filter vctrl vss

* zero, 375 khz
xr vctrl zero vss rppd w=1u l=38.5u $ 9.9k, from the 210 mhz/v at the middle of the gains used and 60.1 ua
xc1a zero vss cap_cmim w=84.4u l=84.4u $ c1 is four squares of 10.7 pf, 42.8 pf in all
xc1b zero vss cap_cmim w=84.4u l=84.4u
xc1c zero vss cap_cmim w=84.4u l=84.4u
xc1d zero vss cap_cmim w=84.4u l=84.4u

* pole, 6 mhz
xc2 vctrl vss cap_cmim w=41.9u l=41.9u $ 2.65 pf, with about 0.2 pf of vctrl wiring and gates it makes c2 = c_total/16

cw_zero zero vss 10f $ wire
.ends loop_filter

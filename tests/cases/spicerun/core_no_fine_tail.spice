* flat vco core whose second stage has no fine tail
.subckt vco_core b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref v_low nbias sense replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd vss
* stage 1, band tail drawn both ways round
X1 x1_tail vbn vss vss sg13_lv_nmos w=12u l=2u
X12 vss vbn x1_tail vss sg13_lv_nmos w=12u l=2u
X5 x1_tail vbf vss vss sg13_lv_nmos w=4u l=0.26u
X3 o1p o3p x1_tail vss sg13_lv_nmos w=10u l=0.13u
X4 o1n vbp vdd vdd sg13_lv_pmos w=8u
+ l=0.52u
* stage 2
X6 x2_tail vbn vss vss sg13_lv_nmos w=12u l=2u
X7 x2_tail hold vss vss sg13_lv_nmos w=4u l=0.26u
X8 x2_tail o1n o2n vss sg13_lv_nmos w=10u l=0.13u
* stage 3, source on the tail throughout
X9 vss vbn x3_tail vss sg13_lv_nmos w=12u l=2u
X10 vss vbf x3_tail vss sg13_lv_nmos w=4u l=0.26u
X11 vdd o3n o3p vdd sg13_lv_pmos w=4u l=0.26u
* amplifier
X20 xamp_mirror sense xamp_common vss sg13_lv_nmos w=8u l=1u
X21 vbp xamp_mirror vdd vdd sg13_lv_pmos w=6u l=0.6u
X22 xamp_common v_low vbp vss sg13_lv_nmos w=8u l=1u
* replica cells, tails on an unnamed net
X30 replica v_low net_1_75_55_04 vss sg13_lv_nmos w=10u l=0.13u
X31 net_1_75_55_04 vbn vss vss sg13_lv_nmos w=12u l=2u
X32 vss vbf net_1_75_55_04 vss sg13_lv_nmos w=4u l=0.26u
X33 vdd replica replica vdd sg13_lv_pmos w=4u l=0.26u
X34 net_2_10_40_00 v_low net_1_75_55_04 vss sg13_lv_nmos w=10u l=0.13u
* band and fine paths
X2 isum isum vdd vdd sg13_lv_pmos w=10u l=0.5u
X40 band_diode band_diode vss vss sg13_lv_nmos w=12u l=2u
X41 vbf vbf vss vss sg13_lv_nmos w=6u l=0.26u
X42 band_diode hold vbn vss sg13_lv_nmos w=4u l=0.13u
X43 vbn_ref vbn vss vss sg13_lv_nmos w=1u l=1u
* band line filter in two segments, zero resistor and capacitor
X50 band_diode net_67_14_n58_41 vss rhigh l=75u w=1u
X51 net_67_14_n58_41 vbn vss rhigh l=75u w=1u
X52 vbp zero vss rppd l=8u w=1u
X53 fine vss vss rppd l=26u w=2u
X54 zero vdd cap_cmim w=27u l=27u
* dummies
X60 vss vss vss vss sg13_lv_nmos w=1u l=1u
X61 xamp_common xamp_common xamp_common vss sg13_lv_nmos w=8u l=1u
Cw0 b0 b1 1.9e-15
Rfloat0 net_0_n63_78_m1 0 1e15
.ends vco_core

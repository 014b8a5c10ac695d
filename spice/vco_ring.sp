.subckt vco_ring b5 b4 b3 b2 b1 b0 vctrl vbn_ref vbp vbn o1p o1n o2p o2n o3p o3n vdd vss

* coarse current
xdac b5 b4 b3 b2 b1 b0 vbn_ref isum vdd vss band_dac

* fine current, degenerated so the gain follows 1/r
xmf isum vctrl fine vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm well above 1/r_s over most of the window
xrs fine vss vss rppd w=0.5u l=42u $ 22k, about 38 ua/v into the sum, 100 mhz/v

* sum to the tail bias
xpd isum isum vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u $ carries up to 340 ua
xpm vbn isum vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u $ 1:1 copy
xnd vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.55p ad=2.55p ps=16.02u pd=16.02u $ each tail takes 2.4x the sum

* ring, auxiliary inputs crossed from the stage two back
x1 o3p o3n o2n o2p o1p o1n vbn vbp vdd vss vco_cell
x2 o1p o1n o3n o3p o2p o2n vbn vbp vdd vss vco_cell
x3 o2p o2n o1n o1p o3p o3n vbn vbp vdd vss vco_cell

cw_isum isum vss 5f $ wire
cw_fine fine vss 5f $ wire
cw_vbn vbn vss 5f $ wire
.ends vco_ring

.subckt vco_ring b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd vss

* coarse current
xdac b5 b4 b3 b2 b1 b0 vbn_ref isum vdd vss band_dac
xpd isum isum vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u $ wide, keeps isum above 0.55 v for the dac at 290 ua
xpm band_diode isum vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u $ 1:1 copy
xnd band_diode band_diode vss vss sg13_lv_nmos w=110u l=2u ng=8 as=21.04p ad=21.04p ps=126.8u pd=126.8u $ each band tail takes 7x the sum

* band line filter
* the rc takes the noise of the dac, its mirrors and i_ref off the band tails, whose gates are its
* capacitor. hold shorts it during the band search, so that a band settles in about 40 ns
* the gate leakage of the tails drops about 1 mv across xrf at ff_cold, 0.2% of the band current
xrf band_diode vbn vss rhigh w=1u l=150u $ 200k, 16 khz with the 50 pf of tail gates, 0.6 ps of its own noise
xbypass band_diode hold vbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ 300 ohm, small beside the diode's 1/gm

* fine current, degenerated so the gain follows 1/r
xmf ifine vctrl fine vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ gm well above 1/r_s, still conducts at 0.45 v at ff_cold
xrs fine vss vss rppd w=2u l=26u $ 3.4k, 230 ua/v into the fine diode
xpfd ifine ifine vdd vdd sg13_lv_pmos w=32u l=0.26u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ short, the fine line's first pole
xpfm vbf ifine vdd vdd sg13_lv_pmos w=32u l=0.26u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ 1:1 copy
xnf vbf vbf vss vss sg13_lv_nmos w=24u l=0.26u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u $ each fine tail takes 2x

* fine device temperature compensation
* a quarter-size copy of the fine device on a fixed gate takes its current out of the band diode, so the
* fine device's vgs drift of about 1 mv/c cancels in the tails instead of shifting vctrl
xrc1 vdd vfix vss rppd w=0.5u l=120u $ 60k, vfix = vdd/2, 10 ua
xrc2 vfix vss vss rppd w=0.5u l=120u $ matches xrc1
xmc icp vfix comp vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ quarter of xmf, the band tails take 8x where the fine tails take 2x
xrsc comp vss vss rppd w=0.5u l=26u $ 4x xrs
xpc icp icp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ mirror of the copy
xpcm icn icp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ 1:1 copy
xnc icn icn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ long, low vdsat so xncm works with band_diode at 0.3 v
xncm band_diode icn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ 1:1, sinks the copy from the band diode

* ring, auxiliary inputs crossed from the stage two back
x1 o3p o3n o2n o2p o1p o1n vbn vbf vbp vdd vss vco_cell
x2 o1p o1n o3n o3p o2p o2n vbn vbf vbp vdd vss vco_cell
x3 o2p o2n o1n o1p o3p o3n vbn vbf vbp vdd vss vco_cell

cw_isum isum vss 5f $ wire
cw_band_diode band_diode vss 10f $ wire
cw_ifine ifine vss 5f $ wire
cw_fine fine vss 5f $ wire
cw_vfix vfix vss 5f $ wire
cw_comp comp vss 5f $ wire
cw_icp icp vss 5f $ wire
cw_icn icn vss 5f $ wire
cw_vbn vbn vss 20f $ wire
cw_vbf vbf vss 20f $ wire
.ends vco_ring

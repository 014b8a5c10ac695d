.subckt vco_core b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref v_low nbias sense replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd vss

* coarse current
xdac b5 b4 b3 b2 b1 b0 vbn_ref isum vdd vss band_dac
xpd isum isum vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u $ wide, keeps isum above 0.55 v for the dac at 290 ua
xpm band_diode isum vdd vdd sg13_lv_pmos w=280u l=0.5u ng=28 as=49.3p ad=49.3p ps=299.9u pd=299.9u $ 3.5x xpd, the band diode's current sets how fast the line follows a band step
xnd band_diode band_diode vss vss sg13_lv_nmos w=384u l=2u ng=32 as=67.32p ad=67.32p ps=407.2u pd=407.2u $ each band tail takes 2x, 7x the dac sum in all

* band line filter
* the rc takes the noise of the dac, its mirrors and i_ref off the band tails, whose gates are its
* capacitor. hold shorts it during the band search, so that a band settles in about 20 ns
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
* a copy of the fine device on a fixed gate takes its current out of the band diode, so the
* fine device's vgs drift of about 1 mv/c cancels in the tails instead of shifting vctrl
xrc1 vdd vfix vss rppd w=0.5u l=120u $ 60k, vfix = vdd/2, 10 ua
xrc2 vfix vss vss rppd w=0.5u l=120u $ matches xrc1
xmc icp vfix comp vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ copy of xmf, band and fine tails both take 2x
xrsc comp vss vss rppd w=2u l=26u $ copy of xrs
xpc icp icp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=12.24p ad=12.24p ps=75.06u pd=75.06u $ mirror of the copy
xpcm icn icp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=12.24p ad=12.24p ps=75.06u pd=75.06u $ 1:1 copy
xnc icn icn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ long, low vdsat so xncm works with band_diode at 0.3 v
xncm band_diode icn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ 1:1, sinks the copy from the band diode

* ring, auxiliary inputs crossed from the stage two back
x1 o3p o3n o2n o2p o1p o1n vbn vbf vbp vdd vss vco_cell
x2 o1p o1n o3n o3p o2p o2n vbn vbf vbp vdd vss vco_cell
x3 o2p o2n o1n o1p o3p o3n vbn vbf vbp vdd vss vco_cell

* balanced copy of a ring stage, both outputs held at v_low
xcell1 v_low v_low v_low v_low replica replica vbn vbf vbp vdd vss vco_cell
xcell2 v_low v_low v_low v_low replica replica vbn vbf vbp vdd vss vco_cell

* swing loop
* the amplifier reads the replica through its own port, so a bench can open the loop there
xamp sense v_low vbp nbias vdd vss opamp
xrz vbp zero vss rppd w=1u l=8u $ 2k, a zero near 70 mhz against the replica node and mirror poles
xcc zero vdd cap_cmim w=27u l=27u $ 1.1 pf with the load gates, dominant pole, referred to vdd like the loads
.ends vco_core

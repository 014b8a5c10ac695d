.subckt vco_ring b5 b4 b3 b2 b1 b0 vctrl vbn_ref vbp vbn o1p o1n o2p o2n o3p o3n vdd vss

* coarse current
xdac b5 b4 b3 b2 b1 b0 vbn_ref isum vdd vss band_dac

* fine current, degenerated so the gain follows 1/r
xmf ifine vctrl fine vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ gm well above 1/r_s, still conducts at 0.45 v at ff_cold
xrs fine vss vss rppd w=0.5u l=42u $ 22k, 35 ua/v into the sum

* fine device temperature compensation
* a copy of the fine device on a fixed gate takes its current back out of vbn, so the fine device's vgs drift of about 1 mv/c cancels instead of shifting vctrl
xrc1 vdd vfix vss rppd w=0.5u l=120u $ 60k, vfix = vdd/2, 10 ua
xrc2 vfix vss vss rppd w=0.5u l=120u $ matches xrc1
xmc icp vfix comp vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ copy of xmf
xrsc comp vss vss rppd w=0.5u l=42u $ copy of xrs
xpc icp icp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ copy of xpfd
xpcm icn icp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ 1:1 copy
xnc icn icn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ long, low vdsat so xncm works with vbn at 0.23 v
xncm vbn icn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ 1:1, sinks the copy from vbn

* sums to the tail bias
* the fine current has its own pmos diode, because on the shared diode the fine device lost its drain headroom at the top bands at ss_hot
xpd isum isum vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u $ wide, keeps isum above 0.55 v for the dac at 290 ua
xpm vbn isum vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u $ 1:1 copy
xpfd ifine ifine vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ holds ifine near 0.7 v, 0.25 v above the fine source
xpfm vbn ifine vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ 1:1 copy
xnd vbn vbn vss vss sg13_lv_nmos w=48u l=1u ng=4 as=10.2p ad=10.2p ps=61.7u pd=61.7u $ each tail takes 2x the sum

* ring, auxiliary inputs crossed from the stage two back
x1 o3p o3n o2n o2p o1p o1n vbn vbp vdd vss vco_cell
x2 o1p o1n o3n o3p o2p o2n vbn vbp vdd vss vco_cell
x3 o2p o2n o1n o1p o3p o3n vbn vbp vdd vss vco_cell

cw_isum isum vss 5f $ wire
cw_ifine ifine vss 5f $ wire
cw_fine fine vss 5f $ wire
cw_vfix vfix vss 5f $ wire
cw_comp comp vss 5f $ wire
cw_icp icp vss 5f $ wire
cw_icn icn vss 5f $ wire
cw_vbn vbn vss 10f $ wire
.ends vco_ring

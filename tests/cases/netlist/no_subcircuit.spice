* fingers outside any subcircuit
X0 d g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u

.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos pd=3u as=2p ps=4u w=2u l=0.13u
.ends

* fingers as an extraction writes them
.subckt pair d g g2 s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=10p pd=30u as=20p ps=40u w=2u l=0.13u pre_layout=0
C0 d vss 1.5f
X2 d g2 s vss sg13_lv_nmos ad=5p pd=7u as=6p ps=8u w=2u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=100p pd=300u as=200p ps=400u w=2u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=4u l=0.13u pre_layout=0
X5 s g2 d vss sg13_lv_nmos ad=50p pd=70u as=60p ps=80u w=2u l=0.13u pre_layout=0
X6 d g rhigh l=25u w=1u
.ends

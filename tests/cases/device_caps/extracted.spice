* pair, as an extraction writes it
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2.5u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=2.5u l=0.13u pre_layout=0
C0 d g 1.5f
X2 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2.5u l=0.13u pre_layout=0
C1 d
+ b 2f
X3 s g d b sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=2.5u l=0.13u pre_layout=0
.ends
.subckt load d g s b
X0 d g s b sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=4u l=0.13u pre_layout=0
C0 d g 0.5f
.ends
.subckt wiring_only d g s b
C0 d g 1.5f
.ends
.subckt mixed d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=0.13u pre_layout=0
.ends

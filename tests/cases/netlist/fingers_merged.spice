* fingers as an extraction writes them
.subckt pair d g g2 s vss
C0 d vss 1.5f
X6 d g rhigh l=25u w=1u
XM0 d g s vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 m=3 ad=40.3333p as=70.6667p pd=114.333u ps=144.667u
XM1 d g2 s vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 m=2 ad=32.5p as=28p pd=43.5u ps=39u
XM2 d g s vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 m=1 ad=1p as=2p pd=3u ps=4u
.ends

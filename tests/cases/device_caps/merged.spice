* pair with its four fingers merged
.subckt pair d g s b
C0 d g 1.5f
C1 d b 2f
XM0 d g s b sg13_lv_nmos w=2.5u l=0.13u pre_layout=0 m=4 ad=1.25p as=0.5p pd=3.5u ps=1.5u
.ends
.subckt load d g s b
C0 d g 0.5f
XM0 d g s b sg13_lv_pmos w=4u l=0.13u pre_layout=0 m=1 ad=1p as=1p pd=3u ps=3u
.ends
.subckt unmerged d g s b
XM0 d g s b sg13_lv_nmos w=2.5u l=0.13u pre_layout=0 ad=1p as=2p pd=3u ps=4u
.ends
.subckt wiring_only d g s b
C0 d g 1.5f
.ends
.subckt mixed d g s b
XM0 d g s b sg13_lv_nmos w=4u l=0.13u pre_layout=0 m=1 ad=1p as=1p pd=3u ps=3u
.ends
.subckt bare d g s b
XM0 d g s b sg13_lv_nmos w=1u l=0.13u m=2 ad=1p as=2p pd=3u ps=4u
.ends
.subckt no_ad d g s b
XM0 d g s b sg13_lv_nmos w=1u l=0.13u pre_layout=0 m=2 as=2p pd=3u ps=4u
.ends
.subckt half d g s b
XM0 d g s b sg13_lv_nmos w=1u l=0.13u pre_layout=0 m=2.5 ad=1p as=2p pd=3u ps=4u
.ends
.subckt garbled d g s b
XM0 d g s b sg13_lv_nmos w=1u l=0.13u pre_layout=0 m=2 ad=1.2x as=2p pd=3u ps=4u
.ends

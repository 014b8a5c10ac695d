.subckt prog_div clk m2 m1 m0 fb_clk fb_strobe fb_early vdd vss

* clock phases
xp1 ckn clk vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ light load on the tspc output
xn1 ckn clk vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ light load on the tspc output
xp2 ckp ckn vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ drives twenty-four transmission gates
xn2 ckp ckn vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives twenty-four transmission gates
xp47 ckd ckp vdd vdd sg13_lv_pmos w=1.28u l=0.13u as=0.4352p ad=0.4352p ps=3.24u pd=3.24u $ two flops, sized for the same delay as ckp
xn47 ckd ckp vss vss sg13_lv_nmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two flops, sized for the same delay as ckp

* load value from the code
xp3 m0b m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xn3 m0b m0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xp4 m1b m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xn4 m1b m1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xp5 mxa m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp6 mxa m0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp7 mx m1b mxa vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp8 mx m0 mxa vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xn5 mx m1 mxb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn6 mxb m0b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn7 mx m1b mxc vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn8 mxc m0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xp9 l0a m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp10 l0 m0b l0a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xn9 l0 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn10 l0 m0b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xp11 l1a m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp12 l1 mx l1a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xn11 l1 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn12 l1 mx vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xp13 l2a m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp14 l2b m1 l2a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xp15 l2 m0 l2b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xn13 l2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn14 l2 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
xn15 l2 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum

* terminal count
xp16 tcb q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ single pull-up, tcb only feeds the fb and early flops
xp17 tcb q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ single pull-up, tcb only feeds the fb and early flops
xp18 tcb q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ single pull-up, tcb only feeds the fb and early flops
xn16 tcb q0 tca vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xn17 tca q1 tcc vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xn18 tcc q2 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series

* load terms
xp19 k0 q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k0 after the load is the critical edge
xp20 k0 q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k0 after the load is the critical edge
xp21 k0 l0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static input
xn19 k0 q1 k0a vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xn20 k0a q2 k0b vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xn21 k0b l0 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xp22 k1 q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k1 after the load is the critical edge
xp23 k1 q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k1 after the load is the critical edge
xp24 k1 q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k1 after the load is the critical edge
xp25 k1 l1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static input
xn22 k1 q0 k1a vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xn23 k1a q1 k1b vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xn24 k1b q2 k1c vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xn25 k1c l1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xp26 k2 q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k2 after the load is the critical edge
xp27 k2 q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k2 after the load is the critical edge
xp28 k2 q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ rising k2 after the load is the critical edge
xp29 k2 l2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static input
xn26 k2 q0 k2a vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xn27 k2a q1 k2b vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xn28 k2b q2 k2c vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xn29 k2c l2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series

* increment
xp30 cb q0 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one complex gate
xp31 cb q1 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one complex gate
xn30 cb q0 cba vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xn31 cba q1 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xp32 x1a q1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp33 x1a q0b vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp34 x1 q1b x1a vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp35 x1 q0 x1a vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xn32 x1 q1 x1b vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn33 x1b q0b vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn34 x1 q1b x1c vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn35 x1c q0 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp36 x2a q2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp37 x2a cb vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp38 x2 q2b x2a vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp39 x2 q1 x2a vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xp40 x2 q0 x2a vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ two in series
xn36 x2 q2 x2b vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn37 x2b cb vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn38 x2 q2b x2c vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xn39 x2c q1 x2d vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series
xn40 x2d q0 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ three in series

* next state
xp41 d0 q0 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one flop input
xp42 d0 k0 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one flop input
xn41 d0 q0 d0a vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xn42 d0a k0 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xp43 d1 x1 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one flop input
xp44 d1 k1 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one flop input
xn43 d1 x1 d1a vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xn44 d1a k1 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xp45 d2 x2 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one flop input
xp46 d2 k2 vdd vdd sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives one flop input
xn45 d2 x2 d2a vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series
xn46 d2a k2 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ two in series

* flops
xq0 d0 ckp ckn q0 q0b vdd vss prog_div_flop
xq1 d1 ckp ckn q1 q1b vdd vss prog_div_flop
xq2 d2 ckp ckn q2 q2b vdd vss prog_div_flop
xfb tcb ckp ckn fbb fb_clk vdd vss prog_div_flop
xst fb_clk ckd ckp fb_strobe stb vdd vss prog_div_flop

* the terminal count taken on the falling edge, half a clk period before fb_clk rises.
* tcb settles one counter delay after the rising edge, well inside that half period.
xea tcb ckd ckp eab fb_early vdd vss prog_div_flop

cw_ckn ckn vss 6f $ wire
cw_ckp ckp vss 6f $ wire
cw_ckd ckd vss 5f $ wire
cw_m0b m0b vss 5f $ wire
cw_m1b m1b vss 5f $ wire
cw_mxa mxa vss 5f $ wire
cw_mxb mxb vss 5f $ wire
cw_mxc mxc vss 5f $ wire
cw_mx mx vss 5f $ wire
cw_l0a l0a vss 5f $ wire
cw_l0 l0 vss 5f $ wire
cw_l1a l1a vss 5f $ wire
cw_l1 l1 vss 5f $ wire
cw_l2a l2a vss 5f $ wire
cw_l2b l2b vss 5f $ wire
cw_l2 l2 vss 5f $ wire
cw_tca tca vss 5f $ wire
cw_tcc tcc vss 5f $ wire
cw_tcb tcb vss 5f $ wire
cw_k0a k0a vss 5f $ wire
cw_k0b k0b vss 5f $ wire
cw_k0 k0 vss 5f $ wire
cw_k1a k1a vss 5f $ wire
cw_k1b k1b vss 5f $ wire
cw_k1c k1c vss 5f $ wire
cw_k1 k1 vss 5f $ wire
cw_k2a k2a vss 5f $ wire
cw_k2b k2b vss 5f $ wire
cw_k2c k2c vss 5f $ wire
cw_k2 k2 vss 5f $ wire
cw_cba cba vss 5f $ wire
cw_cb cb vss 5f $ wire
cw_x1a x1a vss 5f $ wire
cw_x1b x1b vss 5f $ wire
cw_x1c x1c vss 5f $ wire
cw_x1 x1 vss 5f $ wire
cw_x2a x2a vss 5f $ wire
cw_x2b x2b vss 5f $ wire
cw_x2c x2c vss 5f $ wire
cw_x2d x2d vss 5f $ wire
cw_x2 x2 vss 5f $ wire
cw_d0a d0a vss 5f $ wire
cw_d0 d0 vss 5f $ wire
cw_d1a d1a vss 5f $ wire
cw_d1 d1 vss 5f $ wire
cw_d2a d2a vss 5f $ wire
cw_d2 d2 vss 5f $ wire
cw_q0 q0 vss 5f $ wire
cw_q0b q0b vss 5f $ wire
cw_q1 q1 vss 5f $ wire
cw_q1b q1b vss 5f $ wire
cw_q2 q2 vss 5f $ wire
cw_q2b q2b vss 5f $ wire
cw_fbb fbb vss 5f $ wire
cw_stb stb vss 5f $ wire
cw_eab eab vss 5f $ wire
cw_fb_clk fb_clk vss 10f $ wire
cw_fb_strobe fb_strobe vss 10f $ wire
cw_fb_early fb_early vss 10f $ wire

.ends prog_div

.subckt prog_div clk m2 m1 m0 fb_clk fb_strobe vdd vss

* clock phases
xp1 ckn clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ light load on the tspc output
xn1 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the tspc output
xp2 ckp ckn vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ drives twenty transmission gates
xn2 ckp ckn vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives twenty transmission gates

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
xp16 tcb q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp17 tcb q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp18 tcb q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn16 tcb q0 tca vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series
xn17 tca q1 tcc vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series
xn18 tcc q2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series
xp19 tc tcb vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ fans out to three nand gates and the fb flop
xn19 tc tcb vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ fans out to three nand gates and the fb flop

* load enables
xp20 p0 tc vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp21 p0 l0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn20 p0 tc p0a vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn21 p0a l0 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp22 p1 tc vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp23 p1 l1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn22 p1 tc p1a vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn23 p1a l1 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp24 p2 tc vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp25 p2 l2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn24 p2 tc p2a vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn25 p2a l2 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series

* increment
xp26 cb q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp27 cb q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn26 cb q0 cba vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn27 cba q1 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp28 c cb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ one gate load
xn28 c cb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one gate load
xp29 x1a q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xp30 x1a q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xp31 x1 q1b x1a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xp32 x1 q0 x1a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xn29 x1 q1 x1b vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn30 x1b q0b vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn31 x1 q1b x1c vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn32 x1c q0 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp33 x2a q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xp34 x2a cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xp35 x2 q2b x2a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xp36 x2 c x2a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xn33 x2 q2 x2b vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn34 x2b cb vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn35 x2 q2b x2c vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn36 x2c c vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series

* next state
xp37 d0 q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp38 d0 p0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn37 d0 q0 d0a vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn38 d0a p0 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp39 d1 x1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp40 d1 p1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn39 d1 x1 d1a vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn40 d1a p1 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xp41 d2 x2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xp42 d2 p2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ on the critical path
xn41 d2 x2 d2a vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series
xn42 d2a p2 vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ two in series

* flops
xq0 d0 ckp ckn q0 q0b vdd vss prog_div_flop
xq1 d1 ckp ckn q1 q1b vdd vss prog_div_flop
xq2 d2 ckp ckn q2 q2b vdd vss prog_div_flop
xfb tc ckp ckn fb_clk fbb vdd vss prog_div_flop
xst fb_clk ckn ckp fb_strobe stb vdd vss prog_div_flop

cw_ckn ckn vss 6f $ wire
cw_ckp ckp vss 6f $ wire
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
cw_tc tc vss 5f $ wire
cw_p0a p0a vss 5f $ wire
cw_p0 p0 vss 5f $ wire
cw_p1a p1a vss 5f $ wire
cw_p1 p1 vss 5f $ wire
cw_p2a p2a vss 5f $ wire
cw_p2 p2 vss 5f $ wire
cw_cba cba vss 5f $ wire
cw_cb cb vss 5f $ wire
cw_c c vss 5f $ wire
cw_x1a x1a vss 5f $ wire
cw_x1b x1b vss 5f $ wire
cw_x1c x1c vss 5f $ wire
cw_x1 x1 vss 5f $ wire
cw_x2a x2a vss 5f $ wire
cw_x2b x2b vss 5f $ wire
cw_x2c x2c vss 5f $ wire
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
cw_fb_clk fb_clk vss 10f $ wire
cw_fb_strobe fb_strobe vss 10f $ wire

.ends

.subckt prog_div_flop d ckp ckn q qb vdd vss

* master
xn1 d ckn m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input gate, d is driven by a static gate
xp1 d ckp m vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ input gate, d is driven by a static gate
xp2 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the slave gate and 5 ff of wire
xn2 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the slave gate and 5 ff of wire
xp3 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only
xn3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xn4 mf ckp m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xp4 mf ckn m vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only

* slave
xn5 mb ckp sb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sets clk to q with xp5
xp5 mb ckn sb vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ sets clk to q with xn5
xp6 s sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the qb inverter and the keeper
xn6 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the qb inverter and the keeper
xp7 sf s vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only
xn7 sf s vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xn8 sf ckn sb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xp8 sf ckp sb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only

* outputs
xp9 q sb vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ drives the counter logic or an output port
xn9 q sb vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ drives the counter logic or an output port
xp10 qb s vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ same as xp9 so s and sb see equal load
xn10 qb s vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ same as xn9 so s and sb see equal load

cw_m m vss 5f $ wire
cw_mb mb vss 5f $ wire
cw_mf mf vss 5f $ wire
cw_sb sb vss 5f $ wire
cw_s s vss 5f $ wire
cw_sf sf vss 5f $ wire

.ends

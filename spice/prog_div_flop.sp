.subckt prog_div_flop d ckp ckn q qb vdd vss

* master
xn1 d ckn m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input gate, d is driven by a static gate
xp1 d ckp m vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ input gate, d is driven by a static gate
xp2 mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ drives the slave gate and 5 ff of wire
xn2 mb m vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ drives the slave gate and 5 ff of wire
xp3 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only
xn3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xn4 mf ckp m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xp4 mf ckn m vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only

* slave
xn5 mb ckp sb vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ sets clk to q with xp5
xp5 mb ckn sb vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets clk to q with xn5
xp6 s sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the qb inverter and the keeper
xn6 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the qb inverter and the keeper
xp7 sf s vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only
xn7 sf s vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xn8 sf ckn sb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xp8 sf ckp sb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only

* outputs
xp9 q sb vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ drives the counter logic or an output port
xn9 q sb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives the counter logic or an output port
xp10 qb s vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ same as xp9 so s and sb see equal load
xn10 qb s vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ same as xn9 so s and sb see equal load

cw_m m vss 5f $ wire
cw_mb mb vss 5f $ wire
cw_mf mf vss 5f $ wire
cw_sb sb vss 5f $ wire
cw_s s vss 5f $ wire
cw_sf sf vss 5f $ wire

.ends prog_div_flop

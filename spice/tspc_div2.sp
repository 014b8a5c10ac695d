.subckt tspc_div2 clk q qb vdd vss

* input stage
xp1 s1p state vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two pmos in series against one nmos
xp2 s1 clk s1p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as xp1 so the stack is balanced
xn1 s1 state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, it only pulls s1 low while clk is high

* precharge stage
xp3 s2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges s2 in half a period at ss_hot
xn2 s2 s1 s2n vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate stack sized for the 1.1 ghz edge
xn3 s2n clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clock foot, matches xn2

* output stage
xp4 state s2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rises state against the feedback and buffer load
xn4 state clk s3n vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clock device next to state keeps s3n off the hold node
xn5 s3n s2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xn4

* output buffers
xp5 stateb state vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ small, drives only the q inverter
xn6 stateb state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, drives only the q inverter
xp6 qb stateb vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ drives the prog_div clock input with edges near 60 ps
xn7 qb stateb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the prog_div clock input with edges near 60 ps
xp7 q state vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ same as xp6 so state and stateb see equal load
xn8 q state vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as xn7

cw_s1p s1p vss 5f $ wire
cw_s1 s1 vss 5f $ wire
cw_s2 s2 vss 5f $ wire
cw_s2n s2n vss 5f $ wire
cw_s3n s3n vss 5f $ wire
cw_state state vss 5f $ wire
cw_stateb stateb vss 5f $ wire
cw_q q vss 5f $ wire
cw_qb qb vss 5f $ wire

.ends tspc_div2

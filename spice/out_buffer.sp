.subckt out_buffer inp inn out vdd vss

* input stage
xn1 pd inp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 100 to 500 ua over the input swing, still a light load on the ring
xn2 amp inn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xn1
xp1 pd pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ width centres the amp trip for duty balance, l above minimum for mirror matching
xp2 amp pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ 1:1 with xp1

* output inverters
xp3 mid amp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ light load on amp, fanout 4 into xp4 and xn4
xn3 mid amp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2:1 for a mid-rail trip point
xp4 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u $ 90 ps edges into 130f at ss_hot
xn4 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10.02u pd=10.02u $ 2:1 with xp4 for equal edges

cw_pd pd vss 5f $ wire
cw_amp amp vss 5f $ wire
cw_mid mid vss 5f $ wire
cw_out out vss 10f $ wire

.ends out_buffer

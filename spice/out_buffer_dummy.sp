.subckt out_buffer_dummy inp inn vdd vss

* gate load only
* drain, source and bulk all sit on vss, so the gate sees the channel of an out_buffer input device and no current can flow
xn1 vss inp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copy of out_buffer xn1
xn2 vss inn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copy of out_buffer xn2

.ends out_buffer_dummy

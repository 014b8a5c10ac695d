.subckt out_buffer_dummy inp inn vdd vss
+ params: c_in=3f

cin_inp inp vss {c_in}
cin_inn inn vss {c_in}
.ends out_buffer_dummy

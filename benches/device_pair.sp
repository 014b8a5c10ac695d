* the delay cell's main pair alone, for the device capacitance check

.subckt device_pair d g s b
xm1 d g s b sg13_lv_nmos w=160u l=0.13u ng=16 as=28.9p ad=28.9p ps=175.8u pd=175.8u $ the delay cell's xm1 as drawn in its schematic
.ends device_pair

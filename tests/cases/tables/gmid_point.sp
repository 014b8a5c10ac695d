operating point of one sg13_lv_nmos beside its gm/ID table
.lib {{pdk_root}}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vd d 0 0.6
vg g 0 {{vgs}}
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the table's 1 um device at l=0.26u
.control
set num_threads=1
set numdgt=10
save @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids]
op
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids] > op.txt
.endc
.end

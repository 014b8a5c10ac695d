.subckt vco_ring b5 b4 b3 b2 b1 b0 vctrl vbn_ref vbp vbn o1p o1n o2p o2n o3p o3n vdd vss
+ params: f_base=330meg f_step=11meg kvco=100meg tau_replica=3.5n v_center=0.65 sharpness=2
+ r_drive=500 c_in=5f

* band code
bcode code 0 v=32*u(v(b5,vss)-0.5*v(vdd,vss))+16*u(v(b4,vss)-0.5*v(vdd,vss))
+ +8*u(v(b3,vss)-0.5*v(vdd,vss))+4*u(v(b2,vss)-0.5*v(vdd,vss))
+ +2*u(v(b1,vss)-0.5*v(vdd,vss))+u(v(b0,vss)-0.5*v(vdd,vss))
cin_b5 b5 vss {c_in}
cin_b4 b4 vss {c_in}
cin_b3 b3 vss {c_in}
cin_b2 b2 vss {c_in}
cin_b1 b1 vss {c_in}
cin_b0 b0 vss {c_in}
cin_vctrl vctrl vss {c_in}
cin_vbn_ref vbn_ref vss {c_in}

* frequency in GHz behind the replica lag
btarget target 0 v=max(f_base+v(code)*f_step+kvco*(v(vctrl,vss)-v_center),1meg)/1g
rlag target frequency 1k
clag frequency 0 {tau_replica/1k}

* phase in cycles
* hold the integrator input at zero for the operating point, where the 1T resistor pins the phase at 0 V
bphase 0 phase i=time>0 ? v(frequency) : 0
cphase phase 0 1n
rphase phase 0 1T

* outputs between 0.625*vdd and vdd, o2 leading and o3 lagging o1 by 120 degrees
bshape1 shape1 0 v=tanh(sharpness*sin(6.283185307*v(phase)))/tanh(sharpness)
bshape2 shape2 0 v=tanh(sharpness*sin(6.283185307*(v(phase)+1/3)))/tanh(sharpness)
bshape3 shape3 0 v=tanh(sharpness*sin(6.283185307*(v(phase)-1/3)))/tanh(sharpness)
bo1p o1p_source vss v=v(vdd,vss)*(0.8125+0.1875*v(shape1))
bo1n o1n_source vss v=v(vdd,vss)*(0.8125-0.1875*v(shape1))
bo2p o2p_source vss v=v(vdd,vss)*(0.8125+0.1875*v(shape2))
bo2n o2n_source vss v=v(vdd,vss)*(0.8125-0.1875*v(shape2))
bo3p o3p_source vss v=v(vdd,vss)*(0.8125+0.1875*v(shape3))
bo3n o3n_source vss v=v(vdd,vss)*(0.8125-0.1875*v(shape3))
ro1p o1p_source o1p {r_drive}
ro1n o1n_source o1n {r_drive}
ro2p o2p_source o2p {r_drive}
ro2n o2n_source o2n {r_drive}
ro3p o3p_source o3p {r_drive}
ro3n o3n_source o3n {r_drive}
cw_o1p o1p vss 5f $ wire
cw_o1n o1n vss 5f $ wire
cw_o2p o2p vss 5f $ wire
cw_o2n o2n vss 5f $ wire
cw_o3p o3p vss 5f $ wire
cw_o3n o3n vss 5f $ wire

* bias taps
* hold vbp only through 1 meg. replica_bias drives it in the full macro, and the weak tie just keeps
* the node defined when the ring runs on its own.
bvbp vbp_source vss v=0.35*v(vdd,vss)
bvbn vbn_source vss v=0.5*v(vdd,vss)
rvbp vbp_source vbp 1meg
rvbn vbn_source vbn 10k
cw_vbp vbp vss 5f $ wire
cw_vbn vbn vss 5f $ wire
.ends vco_ring

.subckt bias nbias vdd vss
+ params: v_nbias=0.419 r_drive=10k

* gate of a 2u/1u nmos at 10 uA (tt) behind a diode-like source resistance
bnbias nbias_source vss v=v_nbias*u(v(vdd,vss)-0.5)
rnbias nbias_source nbias {r_drive}
cw_nbias nbias vss 20f $ wire
.ends bias

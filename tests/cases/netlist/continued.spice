* two cells with continuations, comments and upper case names
.SUBCKT Stage IN OUT Bias VDD VSS params: gain=2
* tail current source
XM1 tail Bias VSS VSS sg13_lv_nmos W = 12u
+ l=2u ng=1 $ tail
xm2 OUT IN tail VSS sg13_lv_nmos w=4u l=0.13u ; input
+ ng=1

+ as=1.36p ad=1.36p
R1 OUT VDD 5k
.ends Stage

.subckt top a b vdd vss
x1 a b bias vdd vss stage params: gain=3
x2 b a
+ bias vdd vss stage
.ends

xtop in out vdd 0 top
.control
run
.endc

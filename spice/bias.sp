.subckt bias nbias vdd vss

* reference branch
xm1 nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ four of the mirrors' 2u unit at 40 ua, half the relative noise of one
xp1 nbias pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ wide for 0.55 v vsg at 40 ua, long for supply rejection

* beta branch
xm2a pg nbias rs vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ four units give k = 4 against xm1
xm2b pg nbias rs vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ unit of k = 4
xm2c pg nbias rs vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ unit of k = 4
xm2d pg nbias rs vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ unit of k = 4
xp2 pg pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ matches xp1
xr1 rs vss vss rppd w=4u l=40u $ about 2.5k, sets 40 ua at tt

* start-up
xs1 start vss vdd vdd sg13_lv_pmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, 0.2 ua at tt and 0.3 ua at ff_cold once running
xs2 start nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ far stronger than xs1, holds start near vss when running
xs3 pg start nbias vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects into both branches while nbias is low

* decoupling
xc1 nbias vss cap_cmim w=40u l=40u $ 2.4p, filters gate kicks from the mirror loads

cw_nbias nbias vss 10f $ wire
cw_pg pg vss 5f $ wire
cw_rs rs vss 5f $ wire
cw_start start vss 5f $ wire

.ends bias

.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss

* main pair
xm1 outp inp tail vss sg13_lv_nmos w=160u l=0.13u ng=16 as=28.9p ad=28.9p ps=175.8u pd=175.8u $ min length, wide for gain at the crossing, sized with the tails for the thermal noise
xm2 outn inn tail vss sg13_lv_nmos w=160u l=0.13u ng=16 as=28.9p ad=28.9p ps=175.8u pd=175.8u $ matches xm1

* auxiliary pair from the stage two back
xm3 outp auxp tail vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ 1/5 of the main pair, more stops start-up
xm4 outn auxn tail vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ matches xm3

* cross-coupled load
xm5 outp outn vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ regenerates the edge, small enough to let go
xm6 outn outp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ matches xm5

* replica-tuned load
xm7 outp vbp vdd vdd sg13_lv_pmos w=128u l=0.52u ng=16 as=23.12p ad=23.12p ps=141.8u pd=141.8u $ twice the short length, the load's flicker reaches every stage through the replica
xm8 outn vbp vdd vdd sg13_lv_pmos w=128u l=0.52u ng=16 as=23.12p ad=23.12p ps=141.8u pd=141.8u $ matches xm7

* tails
xm9 tail vbn vss vss sg13_lv_nmos w=768u l=2u ng=64 as=132.6p ad=132.6p ps=802.1u pd=802.1u $ band current, 7x its diode, l=2u for its flicker, which every stage sees through the replica
xm10 tail vbf vss vss sg13_lv_nmos w=48u l=0.26u ng=8 as=9.18p ad=9.18p ps=57.06u pd=57.06u $ fine current, 2x its diode, short so the fine line stays fast

cw_outp outp vss 10f $ wire
cw_outn outn vss 10f $ wire
cw_tail tail vss 10f $ wire
.ends vco_cell
.subckt band_dac b5 b4 b3 b2 b1 b0 vbn_ref isum vdd vss

* base, keeps band 0 running with vctrl at the bottom
xbase0 isum vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 6 units, 4 net of the compensation copy, band 0 at 0.45 v well under 330 mhz at ff_cold
xbase1 isum vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbase2 isum vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbase3 isum vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbase4 isum vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbase5 isum vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lsb, half a unit
xs0 isum b0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, drop under 10 mv
xu0 d0 vbn_ref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half width, 3.75 ua

* bit 1
xs1 isum b1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch scaled with the bit
xu1_0 d1 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit as i_ref's

* bit 2
xs2 isum b2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch scaled with the bit
xu2_0 d2 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit as i_ref's
xu2_1 d2 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3
xs3 isum b3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch scaled with the bit
xu3_0 d3 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit as i_ref's
xu3_1 d3 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_2 d3 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_3 d3 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4
xs4 isum b4 d4 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ switch scaled with the bit
xu4_0 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit as i_ref's
xu4_1 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_2 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_3 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_4 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_5 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_6 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_7 d4 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 5
xs5 isum b5 d5 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ switch scaled with the bit
xu5_0 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit as i_ref's
xu5_1 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_2 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_3 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_4 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_5 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_6 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_7 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_8 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_9 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_10 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_11 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_12 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_13 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_14 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_15 d5 vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

cw_isum isum vss 5f $ wire
cw_d0 d0 vss 5f $ wire
cw_d1 d1 vss 5f $ wire
cw_d2 d2 vss 5f $ wire
cw_d3 d3 vss 5f $ wire
cw_d4 d4 vss 5f $ wire
cw_d5 d5 vss 5f $ wire
.ends band_dac
.subckt opamp inp inn out nbias vdd vss

* tail
xmt common nbias vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u $ 8x the nbias device's 2u unit, 80 ua for a 45 mhz swing loop

* input pair
xm1 mirror inp common vss sg13_lv_nmos w=32u l=1u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ long and wide, its flicker reaches every stage through vbp
xm2 out inn common vss sg13_lv_nmos w=32u l=1u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ matches xm1

* mirror load
xp1 mirror mirror vdd vdd sg13_lv_pmos w=12u l=0.6u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ short enough that the mirror pole sits above 200 mhz
xp2 out mirror vdd vdd sg13_lv_pmos w=12u l=0.6u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ matches xp1

cw_common common vss 5f $ wire
cw_mirror mirror vss 5f $ wire
cw_out out vss 5f $ wire
.ends opamp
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
.subckt out_buffer_dummy inp inn vdd vss

* gate load only
* drain, source and bulk all sit on vss, so the gate sees the channel of an out_buffer input device and no current can flow
xn1 vss inp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copy of out_buffer xn1
xn2 vss inn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copy of out_buffer xn2

.ends out_buffer_dummy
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
.subckt prog_div_flop d ckp ckn q qb vdd vss

* master
xn1 d ckn m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input gate, d is driven by a static gate
xp1 d ckp m vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ input gate, d is driven by a static gate
xp2 mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ drives the slave gate and 5 ff of wire
xn2 mb m vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ drives the slave gate and 5 ff of wire
xp3 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only
xn3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xn4 mf ckp m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xp4 mf ckn m vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only

* slave
xn5 mb ckp sb vss sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ sets clk to q with xp5
xp5 mb ckn sb vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets clk to q with xn5
xp6 s sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the qb inverter and the keeper
xn6 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the qb inverter and the keeper
xp7 sf s vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only
xn7 sf s vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xn8 sf ckn sb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only
xp8 sf ckp sb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper only

* outputs
xp9 q sb vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ drives the counter logic or an output port
xn9 q sb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives the counter logic or an output port
xp10 qb s vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ same as xp9 so s and sb see equal load
xn10 qb s vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ same as xn9 so s and sb see equal load

cw_m m vss 5f $ wire
cw_mb mb vss 5f $ wire
cw_mf mf vss 5f $ wire
cw_sb sb vss 5f $ wire
cw_s s vss 5f $ wire
cw_sf sf vss 5f $ wire

.ends prog_div_flop
.subckt pfd ref fb up upb dn dnb vdd vss

* ref arming latch
xp1 ref_arm_high reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rearms in the low half of ref, not timed
xp2 ref_armed ref ref_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep the ref load low
xp3 ref_armed ref_armedb ref_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the armed state while ref is high
xn1 ref_armed reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the arm well inside the reset pulse
xn2 ref_armed ref ref_arm_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while ref stays high, minimum
xn3 ref_arm_low ref_armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while ref stays high, minimum
xp4 ref_armedb ref_armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback inverter, minimum
xn4 ref_armedb ref_armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback inverter, minimum

* up state
xn5 up_stateb resetb up_set_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the ref to up delay
xn6 up_set_low ref up_set_mid vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the ref to up delay
xn7 up_set_mid ref_armed vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the ref to up delay
xn8 up_set_low up_state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the state between edges, minimum
xp5 up_stateb resetb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clears up, part of the reset width
xp6 up_hold_high up_state vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp7 up_stateb ref up_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp8 up_stateb ref_armed up_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp9 up_state up_stateb vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives both output branches, off the reset loop
xn9 up_state up_stateb vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both output branches, off the reset loop

* fb arming latch
xp11 fb_arm_high reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rearms in the low half of fb, not timed
xp12 fb_armed fb fb_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep the fb load low
xp13 fb_armed fb_armedb fb_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the armed state while fb is high
xn11 fb_armed reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the arm well inside the reset pulse
xn12 fb_armed fb fb_arm_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while fb stays high, minimum
xn13 fb_arm_low fb_armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while fb stays high, minimum
xp14 fb_armedb fb_armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback inverter, minimum
xn14 fb_armedb fb_armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback inverter, minimum

* dn state
xn15 dn_stateb resetb dn_set_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the fb to dn delay
xn16 dn_set_low fb dn_set_mid vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the fb to dn delay
xn17 dn_set_mid fb_armed vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the fb to dn delay
xn18 dn_set_low dn_state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the state between edges, minimum
xp15 dn_stateb resetb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clears dn, part of the reset width
xp16 dn_hold_high dn_state vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp17 dn_stateb fb dn_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp18 dn_stateb fb_armed dn_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp19 dn_state dn_stateb vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives both output branches, off the reset loop
xn19 dn_state dn_stateb vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both output branches, off the reset loop

* reset gate and delay
* the nor reads the active-low states directly, which keeps one inverter per side out of the
* reset loop. rhigh is used for the delay because its negative tempco offsets part of the slow
* corner, so the width moves less from ff_cold to ss_hot than with rppd.
xp21 reset_nor up_stateb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ nor stack kept well below the delay resistor
xp22 reset_start dn_stateb reset_nor vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ nor stack kept well below the delay resistor
xn21 reset_start up_stateb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the reset, not timed
xn22 reset_start dn_stateb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the reset, not timed
xr1 reset_start reset_ramp vss rhigh w=0.5u l=3.35u $ about 10 kohm, several times the nor on-resistance
xc1 reset_ramp vss cap_cmim w=2.1u l=2.1u $ trimmed for 370 ps of overlap at tt
xp23 resetb reset_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak side, trips the ramp below half supply
xn23 resetb reset_ramp vss vss sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sharp fall on resetb, part of the reset width
xp24 reset resetb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clears both arming latches, not timed
xn24 reset resetb vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ clears both arming latches, not timed

* up and upb
xp31 up_drive up_state vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with the cross pair for equal up and upb crossings
xn31 up_drive up_state vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sized with the cross pair for equal up and upb crossings
xn32 upb_drive vdd up_state vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pass gate stands in for an inverter delay
xp32 upb_drive vss up_state vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ pass gate stands in for an inverter delay
xp33 up up_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ 30 ff pump gate load in under 100 ps at ss_hot
xn33 up up_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ 30 ff pump gate load in under 100 ps at ss_hot
xp34 upb upb_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ same as xp33
xn34 upb upb_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ same as xn33
xp35 upb_drive up_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn35 upb_drive up_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together
xp36 up_drive upb_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn36 up_drive upb_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together

* dn and dnb
xp41 dn_drive dn_state vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with the cross pair for equal dn and dnb crossings
xn41 dn_drive dn_state vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sized with the cross pair for equal dn and dnb crossings
xn42 dnb_drive vdd dn_state vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pass gate stands in for an inverter delay
xp42 dnb_drive vss dn_state vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ pass gate stands in for an inverter delay
xp43 dn dn_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ 30 ff pump gate load in under 100 ps at ss_hot
xn43 dn dn_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ 30 ff pump gate load in under 100 ps at ss_hot
xp44 dnb dnb_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ same as xp43
xn44 dnb dnb_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ same as xn43
xp45 dnb_drive dn_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn45 dnb_drive dn_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together
xp46 dn_drive dnb_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn46 dn_drive dnb_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together

cw_ref_arm_high ref_arm_high vss 5f $ wire
cw_ref_armed ref_armed vss 5f $ wire
cw_ref_arm_low ref_arm_low vss 5f $ wire
cw_ref_armedb ref_armedb vss 5f $ wire
cw_up_set_low up_set_low vss 5f $ wire
cw_up_set_mid up_set_mid vss 5f $ wire
cw_up_hold_high up_hold_high vss 5f $ wire
cw_up_stateb up_stateb vss 5f $ wire
cw_up_state up_state vss 5f $ wire
cw_fb_arm_high fb_arm_high vss 5f $ wire
cw_fb_armed fb_armed vss 5f $ wire
cw_fb_arm_low fb_arm_low vss 5f $ wire
cw_fb_armedb fb_armedb vss 5f $ wire
cw_dn_set_low dn_set_low vss 5f $ wire
cw_dn_set_mid dn_set_mid vss 5f $ wire
cw_dn_hold_high dn_hold_high vss 5f $ wire
cw_dn_stateb dn_stateb vss 5f $ wire
cw_dn_state dn_state vss 5f $ wire
cw_reset_nor reset_nor vss 5f $ wire
cw_reset_start reset_start vss 5f $ wire
cw_reset_ramp reset_ramp vss 5f $ wire
cw_resetb resetb vss 5f $ wire
cw_reset reset vss 5f $ wire
cw_up_drive up_drive vss 5f $ wire
cw_upb_drive upb_drive vss 5f $ wire
cw_dn_drive dn_drive vss 5f $ wire
cw_dnb_drive dnb_drive vss 5f $ wire

.ends pfd
.subckt charge_pump up upb dn dnb m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd vss

* control inverters
xinvn_pump_en pump_enb pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_pump_en pump_enb pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xinvn_vctrl_hold holdb vctrl_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_vctrl_hold holdb vctrl_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos

* group enables, m_k and pump_en
xnand0_na en0b pump_en nand0_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, stacked pair at twice minimum
xnand0_nb nand0_mid m0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand0_pa en0b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum pull-up
xnand0_pb en0b m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_en0 en0 en0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xinvp_en0 en0 en0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xnand1_na en1b pump_en nand1_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, stacked pair at twice minimum
xnand1_nb nand1_mid m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand1_pa en1b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum pull-up
xnand1_pb en1b m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_en1 en1 en1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xinvp_en1 en1 en1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xnand2_na en2b pump_en nand2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, stacked pair at twice minimum
xnand2_nb nand2_mid m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand2_pa en2b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum pull-up
xnand2_pb en2b m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_en2 en2 en2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xinvp_en2 en2 en2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos

* unit gate bias
* the unit gates stay on vbn_ref through a fixed rc at all times. pump_en and m[2:0] switch only the
* sources, because a gate node switched to ground shares its charge with vbn_ref when it is released.
xr_vbn vbn_ref vbn_unit vss rppd w=0.5u l=38u $ about 20k, keeps the unit source kicks off vbn_ref
xc_vbn vbn_unit vss cap_cmim w=40u l=40u $ 6.6 pf in all against the source kick of the units, 130 ns
xc_vbn_b vbn_unit vss cap_cmim w=40u l=40u
xc_vbn_c vbn_unit vss cap_cmim w=28.3u l=28.3u
xc_vbn_d vbn_unit vss cap_cmim w=20u l=20u

* cascode gates
xbias_n_feed vcp vbn_unit vss vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ unit current into the pmos diode
xbias_p_diode vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ puts the up cascode sources near 1 v
xbias_p_feed vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit current into the nmos diode
xbias_n_diode vcn vcn vss vss sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ puts the dn cascode sources near 0.2 v

* pmos mirror, fed by two nmos units through copies of the output stacks
xfeed_sw feed_s vdd vss vss sg13_lv_nmos w=1.375u l=0.13u ng=1 as=0.4675p ad=0.4675p ps=3.43u pd=3.43u $ two eighths of the dn switch
xfeed_en feed_e vdd feed_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units of the dn group enables
xfeed0 feed_c vbn_unit feed_e vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ same unit as dn
xfeed0_cas vbp vcn feed_c vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same cascode as dn
xfeed1 feed_c vbn_unit feed_e vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ same unit as dn
xfeed1_cas vbp vcn feed_c vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same cascode as dn
xdiode_sw diode_s vss vdd vdd sg13_lv_pmos w=3.85u l=0.13u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u $ two eighths of the up switch
xdiode_en diode_e vss diode_s vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ two units of the up group enables
xdiode0 diode_c vbp diode_e vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same unit as up
xdiode0_cas vbp vcp diode_c vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same cascode as up, diode taken at its drain
xdiode1 diode_c vbp diode_e vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same unit as up
xdiode1_cas vbp vcp diode_c vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same cascode as up, diode taken at its drain

* source switches and clamps
xdn_sw dn_s dn vss vss sg13_lv_nmos w=5.5u l=0.13u ng=11 as=1.105p ad=1.105p ps=15.42u pd=15.42u $ 0.5u a unit, about 10 mv drop
xdn_clamp dn_s dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ ends the dn pulse with the up pulse, narrower for the park clamp
xup_sw up_s upb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=11 as=4.018p ad=4.018p ps=45.74u pd=45.74u $ sets up turn-on against dn, widened with the park clamp
xup_clamp up_s upb park vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ narrow, weak near the park level
xup_clamp_p up_s up park vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ ends the up pulse with dn, down to park

* up source parking
* the off up units park their sources at max(vctrl, v_mid) instead of ground. with the sources at
* ground they conducted in reverse from vctrl above about 0.75 v at 125 c (133 na at 0.85 v).
xpark_tail park_common vbn_unit vss vss sg13_lv_nmos w=2.7u l=1u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ two units, 15 ua
xpark_in park_mirror vctrl park_common vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ weak inversion, low offset
xpark_mid park_mirror v_mid park_common vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ floor at v_mid, limits the swing dependence below it
xpark_fb park park park_common vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ matches xpark_in
xpark_load park_mirror park_mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ wide, keeps park within 12 mv of vctrl at 0.85 v
xpark_out park park_mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ matches xpark_load
xc_park park vss cap_cmim w=36u l=36u $ 2 pf takes the up source charge each cycle

* group enables
* a disabled group's sources float. its units pinch off by themselves, and they leak less into vctrl
* at 125 c than with the sources held at a rail or at the gate bias.
xdn_enf dn_gf pump_en dn_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5u a unit, static, as the dn switch
xup_enf up_gf pump_enb up_s vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u $ 1.4u a unit, static
xdn_en0 dn_g0 en0 dn_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_en0 up_g0 en0b up_s vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xdn_en1 dn_g1 en1 dn_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_en1 up_g1 en1b up_s vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xdn_en2 dn_g2 en2 dn_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_en2 up_g2 en2b up_s vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u

* fixed units
xdn0 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ 1.35u gives 7.5 ua behind the source switch and group enable
xdn0_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup0 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup0_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn1 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn1_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup1 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup1_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn2 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn2_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup2 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup2_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn3 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn3_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup3 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup3_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of m0
xdn4 dn_c0 vbn_unit dn_g0 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn4_cas vctrl vcn dn_c0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup4 up_c0 vbp up_g0 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup4_cas vctrl vcp up_c0 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of m1
xdn5 dn_c1 vbn_unit dn_g1 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn5_cas vctrl vcn dn_c1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup5 up_c1 vbp up_g1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup5_cas vctrl vcp up_c1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn6 dn_c1 vbn_unit dn_g1 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn6_cas vctrl vcn dn_c1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup6 up_c1 vbp up_g1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup6_cas vctrl vcp up_c1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of m2
xdn7 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn7_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup7 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup7_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn8 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn8_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup8 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup8_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn9 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn9_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup9 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup9_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn10 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn10_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup10 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup10_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold to v_mid
xhold_n vctrl vctrl_hold v_mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
xhold_p vctrl holdb v_mid vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage

* dummy gates give up and dnb the load of upb and dn. the park clamp's gate on up has no dummy on
* upb, because one moved the charge at ff_cold by -0.75 fc.
xdummy_up_p vdd up vdd vdd sg13_lv_pmos w=20u l=0.13u ng=11 as=4.018p ad=4.018p ps=45.74u pd=45.74u $ same gate as the up switch
xdummy_up_n vss up vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same gate as the up clamp
xdummy_dnb_n vss dnb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=11 as=1.105p ad=1.105p ps=15.42u pd=15.42u $ same gate as the dn switch
xdummy_dnb_p vdd dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ same gate as the dn clamp

* decoupling
xc_vbp vbp vdd cap_cmim w=30u l=30u $ 3.4 pf in all, referred to vdd like the pmos gates
xc_vbp_b vbp vdd cap_cmim w=30u l=30u
xc_vbp_c vbp vdd cap_cmim w=21.2u l=21.2u
xc_vbp_d vbp vdd cap_cmim w=15u l=15u
xc_vcn vcn vss cap_cmim w=16u l=16u $ 0.4 pf holds the cascode gate through the edges
xc_vcp vcp vdd cap_cmim w=16u l=16u $ 0.4 pf holds the cascode gate through the edges

cw_pump_enb pump_enb vss 5f $ wire
cw_holdb holdb vss 5f $ wire
cw_en0b en0b vss 5f $ wire
cw_en1b en1b vss 5f $ wire
cw_en2b en2b vss 5f $ wire
cw_en0 en0 vss 5f $ wire
cw_en1 en1 vss 5f $ wire
cw_en2 en2 vss 5f $ wire
cw_nand0_mid nand0_mid vss 5f $ wire
cw_nand1_mid nand1_mid vss 5f $ wire
cw_nand2_mid nand2_mid vss 5f $ wire
cw_vbn_unit vbn_unit vss 5f $ wire
cw_vbp vbp vss 5f $ wire
cw_vcn vcn vss 5f $ wire
cw_vcp vcp vss 5f $ wire
cw_feed_s feed_s vss 5f $ wire
cw_feed_e feed_e vss 5f $ wire
cw_feed_c feed_c vss 5f $ wire
cw_diode_s diode_s vss 5f $ wire
cw_diode_e diode_e vss 5f $ wire
cw_diode_c diode_c vss 5f $ wire
cw_dn_s dn_s vss 5f $ wire
cw_up_s up_s vss 5f $ wire
cw_dn_gf dn_gf vss 5f $ wire
cw_up_gf up_gf vss 5f $ wire
cw_dn_cf dn_cf vss 5f $ wire
cw_up_cf up_cf vss 5f $ wire
cw_dn_g0 dn_g0 vss 5f $ wire
cw_up_g0 up_g0 vss 5f $ wire
cw_dn_c0 dn_c0 vss 5f $ wire
cw_up_c0 up_c0 vss 5f $ wire
cw_dn_g1 dn_g1 vss 5f $ wire
cw_up_g1 up_g1 vss 5f $ wire
cw_dn_c1 dn_c1 vss 5f $ wire
cw_up_c1 up_c1 vss 5f $ wire
cw_dn_g2 dn_g2 vss 5f $ wire
cw_up_g2 up_g2 vss 5f $ wire
cw_dn_c2 dn_c2 vss 5f $ wire
cw_up_c2 up_c2 vss 5f $ wire
cw_park park vss 5f $ wire
cw_park_common park_common vss 5f $ wire
cw_park_mirror park_mirror vss 5f $ wire
cw_vctrl vctrl vss 10f $ wire
.ends charge_pump
.subckt loop_filter vctrl vss

* zero, 375 khz
xr vctrl zero vss rppd w=1u l=55.3u $ 14.3k, from the measured 146 mhz/v and 60.1 ua
xc1a zero vss cap_cmim w=70.3u l=70.3u $ c1 is four squares of 7.42 pf, 29.7 pf in all
xc1b zero vss cap_cmim w=70.3u l=70.3u
xc1c zero vss cap_cmim w=70.3u l=70.3u
xc1d zero vss cap_cmim w=70.3u l=70.3u

* pole, 6 mhz
xc2 vctrl vss cap_cmim w=35.8u l=35.8u $ 1.93 pf, with about 60 ff of vctrl wiring and gates it makes c2 = c_total/16

cw_zero zero vss 10f $ wire
.ends loop_filter

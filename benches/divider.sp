feedback divider count, strobe and early edge placement, N = 8 to 16 from a ring stage through the output buffer

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/swing_ref.sp
.include $ROOT/spice/prog_div.sp

* run 0 is 880 MHz, run 1 the highest band's top frequency, set from .control
.param run=0
.param f_in=880meg
.param t_in={1/f_in}

* first fb_clk edge, on the second input edge because the divide-by-2 starts high
.param t_first=3n

* code changes fall half a feedback period before the load they must reach
.param t_m0_up={t_first + 12*t_in}
.param t_m01={t_first + 21*t_in}
.param t_m0_up2={t_first + 32*t_in}
.param t_m210={t_first + 45*t_in}
.param t_m2_down={t_first + 24*t_in}
.param t_edge=100p

vsupply vdd 0 {vdd}

* ring phases
* each sine is one single-ended ring output (0.3 to 1.15 V at 1.2 V). The stage that feeds the
* buffer takes its auxiliary inputs 60 degrees ahead of its main inputs, as in the ring.
vphase0 phase0 0 sin({0.604*vdd} {0.354*vdd} {f_in} 0 0 0)
vphase60 phase60 0 sin({0.604*vdd} {0.354*vdd} {f_in} 0 0 60)
vphase180 phase180 0 sin({0.604*vdd} {0.354*vdd} {f_in} 0 0 180)
vphase240 phase240 0 sin({0.604*vdd} {0.354*vdd} {f_in} 0 0 240)

* ring bias
* the core sets vbn, vbf and vbp for the stage copies below, at band 40 in run 0 (near 880 MHz at
* tt in the first cut) and band 63 in run 1, with vctrl parked at v_mid and the band line filter in
* place. Its own ring runs beside them, kicked off balance and unloaded.
vband_select band_select 0 {run*vdd}
xband_buffer band_top band_select vdd 0 sg13g2_buf_1
xband_high band_high vdd 0 sg13g2_tiehi
xhold hold vdd 0 sg13g2_tielo
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref
xcore band_high band_top band_high band_top band_top band_top hold v_mid vbn_ref v_low nbias replica replica
+ vbp vbn vbf core_o1p core_o1n core_o2p core_o2n core_o3p core_o3n vdd 0 vco_core

* ring stage driving the buffer, and the two stages that its outputs drive
xstage phase0 phase180 phase60 phase240 o1p o1n vbn vbf vbp vdd 0 vco_cell
xnext o1p o1n phase180 phase0 o2p o2n vbn vbf vbp vdd 0 vco_cell
xafter phase240 phase60 o1n o1p o3p o3n vbn vbf vbp vdd 0 vco_cell

* output buffer and dummies as in the top
xbuffer o1p o1n clk_out vdd 0 out_buffer
xdummy2 o2p o2n vdd 0 out_buffer_dummy
xdummy3 o3p o3n vdd 0 out_buffer_dummy
xclock_load clock_load clk_out vdd 0 sg13g2_buf_8
cclock clk_out 0 100f

* divider
xdiv2 clk_out div2 div2b vdd 0 tspc_div2
xdivm div2 m2 m1 m0 fb_clk fb_strobe fb_early vdd 0 prog_div

* the logic's buffers, and a second buf_1 for the detector's fb input (about 3 um of gate)
xfb_load fb_load fb_clk vdd 0 sg13g2_buf_1
xfb_detector fb_detector fb_clk vdd 0 sg13g2_buf_1
xstrobe_load strobe_load fb_strobe vdd 0 sg13g2_buf_1
xearly_load early_load fb_early vdd 0 sg13g2_buf_1

* divider code through kit buffers
* run 0 holds m[2:0] at 000 for two feedback periods, the first of them from the start state, and
* then steps through 001, 010, 011 and 100 for one period each. Run 1 holds 100 for two periods
* and then 000 for one. A period after a regular load repeats exactly, because the input phase at
* its fb_clk edge is the same, so one period a code passes every count state and every load.
vm0 m0_source 0 pwl(0 0 {t_m0_up} 0 {t_m0_up+t_edge} {(1-run)*vdd} {t_m01} {(1-run)*vdd}
+ {t_m01+t_edge} 0 {t_m0_up2} 0 {t_m0_up2+t_edge} {(1-run)*vdd} {t_m210} {(1-run)*vdd}
+ {t_m210+t_edge} 0)
vm1 m1_source 0 pwl(0 0 {t_m01} 0 {t_m01+t_edge} {(1-run)*vdd} {t_m210} {(1-run)*vdd}
+ {t_m210+t_edge} 0)
vm2 m2_source 0 pwl(0 {run*vdd} {run == 0 ? t_m210 : t_m2_down} {run*vdd}
+ {(run == 0 ? t_m210 : t_m2_down) + t_edge} {(1-run)*vdd})
xm0 m0 m0_source vdd 0 sg13g2_buf_1
xm1 m1 m1_source vdd 0 sg13g2_buf_1
xm2 m2 m2_source vdd 0 sg13g2_buf_1

* corner temperature, read by .control to pick the top frequency
btemperature temperature 0 v=temper

* wires, 0.1 fF/um of planned route
cw_band_top band_top 0 5f
cw_v_low v_low 0 10f
cw_v_mid v_mid 0 20f
cw_vbn_ref vbn_ref 0 20f
cw_nbias nbias 0 10f
cw_o1p o1p 0 5f
cw_o1n o1n 0 5f
cw_o2p o2p 0 5f
cw_o2n o2n 0 5f
cw_o3p o3p 0 5f
cw_o3n o3n 0 5f
cw_clk_out clk_out 0 10f
cw_div2 div2 0 5f
cw_div2b div2b 0 5f
cw_fb_clk fb_clk 0 10f
cw_fb_strobe fb_strobe 0 5f
cw_fb_early fb_early 0 5f
cw_m0 m0 0 5f
cw_m1 m1 0 5f
cw_m2 m2 0 5f

* start state
* the counter starts at 111, so the first fb_clk edge comes on the first divide-by-2 edge.
* fb_clk, fb_strobe and fb_early start low.
.ic v(xdivm.xq0.m)={vdd} v(xdivm.xq0.mb)=0 v(xdivm.xq0.s)={vdd} v(xdivm.xq0.sb)=0
+ v(xdivm.xq1.m)={vdd} v(xdivm.xq1.mb)=0 v(xdivm.xq1.s)={vdd} v(xdivm.xq1.sb)=0
+ v(xdivm.xq2.m)={vdd} v(xdivm.xq2.mb)=0 v(xdivm.xq2.s)={vdd} v(xdivm.xq2.sb)=0
+ v(xdivm.xst.m)=0 v(xdivm.xst.mb)={vdd} v(xdivm.xst.s)=0 v(xdivm.xst.sb)={vdd}
+ v(xdivm.xfb.m)={vdd} v(xdivm.xfb.mb)=0 v(xdivm.xfb.s)={vdd} v(xdivm.xfb.sb)=0
+ v(xdivm.xea.m)={vdd} v(xdivm.xea.mb)=0 v(xdivm.xea.s)={vdd} v(xdivm.xea.sb)=0
+ v(xdiv2.state)=0
* the core's own ring starts off balance
.ic v(core_o1p)={vdd} v(core_o1n)={vdd/2}

.options method=trap

.control
set num_threads=1

foreach run 0 1
  let run_index = $run

  * top frequency of the highest band at 0.85 V
  * the three values are estimates until the vco bench measures them. signoff passes no process
  * to a deck, so the corner is told apart by its temperature and supply, which the three corners
  * of the specification pair with their process.
  if run_index eq 1
    let corner_temperature = v(temperature)[0]
    let corner_vdd = v(vdd)[0]
    let f_top = 1.45e9
    if (corner_temperature gt 75) and (corner_vdd lt 1.17)
      let f_top = 1.25e9
    end
    if (corner_temperature lt -10) and (corner_vdd gt 1.23)
      let f_top = 1.8e9
    end
    alterparam run=1
    alterparam f_in=$&f_top
    reset
    let t_in = 1/f_top
    let periods = 3
    let expected = vector(periods)
    let expected[0] = 16
    let expected[1] = 16
    let expected[2] = 8
  else
    let t_in = 1/880e6
    let periods = 6
    let expected = vector(periods)
    let expected[0] = 8
    let k = 1
    while k lt periods
      let expected[k] = 6 + 2*k
      let k = k + 1
    end
  end

  * run to the strobe after the last fb_clk edge, allowing 6 ns for the first one.
  * 25 steps an input period are enough because every edge is located by interpolation. Against
  * 50 steps the printed leads and delays moved by under 2 ps at tt, at 30% less CPU time.
  let stop_time = 6e-9 + (mean(expected) * periods + 2) * t_in
  let step = t_in/25
  save v(vdd) v(fb_clk) v(fb_strobe) v(fb_early) v(temperature)
  tran $&step $&stop_time 0 $&step

  let half = v(vdd)[0]/2
  let last = length(time) - 1
  let t0 = time[0,last-1]
  let t1 = time[1,last]
  let errors = 0

  * a run that stops early counts against the divider
  let end_time = time[last]
  if end_time lt 0.999*stop_time
    let errors = errors + 1
  end

  * rising crossings, interpolated between time points
  let pass = 0
  foreach node fb_clk fb_strobe fb_early
    let x = v($node)
    let x0 = x[0,last-1]
    let x1 = x[1,last]
    let rising = (x0 lt half) * (x1 ge half)
    let crossing = t0 + (half - x0) * (t1 - t0) / (x1 - x0 + (1 - rising))
    if pass eq 0
      let fb_rising = rising
      let fb_crossing = crossing
    end
    if pass eq 1
      let strobe_rising = rising
      let strobe_crossing = crossing
    end
    if pass eq 2
      let early_rising = rising
      let early_crossing = crossing
    end
    let pass = pass + 1
  end

  * fb_clk edges in order, and the next one if the run reached it
  * a missing edge is stored as 1 s, so it fails every check below.
  let count = periods + 1
  let fb_times = vector(count + 1)
  let previous = 0
  let k = 0
  while k lt count + 1
    let mask = fb_rising * (fb_crossing gt previous)
    let previous = vecmin(mask * fb_crossing + (1 - mask))
    let fb_times[k] = previous
    let k = k + 1
  end

  * input periods between fb_clk edges
  let count_errors = 0
  let k = 0
  while k lt periods
    let cycles = floor((fb_times[k+1] - fb_times[k]) / t_in + 0.5)
    let count_errors = count_errors + abs(cycles - expected[k])
    let k = k + 1
  end

  * exactly one strobe between each fb_clk edge and the next, an input period after it, and
  * exactly one early edge between each fb_clk edge and the one before, an input period ahead.
  * the first fb_clk edge has no early edge to check, because the divider is still starting.
  let delay = vector(count)
  let lead = vector(count)
  let strobe_misplaced = 0
  let early_misplaced = 0
  let k = 0
  while k lt count
    let mask = strobe_rising * (strobe_crossing gt fb_times[k]) * (strobe_crossing lt fb_times[k+1])
    let edges = mean(mask) * length(mask)
    let delay[k] = vecmin(mask * strobe_crossing + (1 - mask)) - fb_times[k]
    let wrong = (abs(edges - 1) gt 0.5) + (delay[k] lt 0.5*t_in) + (delay[k] gt 1.5*t_in)
    let strobe_misplaced = strobe_misplaced + (wrong gt 0)
    if k gt 0
      let mask = early_rising * (early_crossing gt fb_times[k-1]) * (early_crossing lt fb_times[k])
      let edges = mean(mask) * length(mask)
      let lead[k] = fb_times[k] - vecmax(mask * early_crossing)
      let wrong = (abs(edges - 1) gt 0.5) + (lead[k] lt 0.5*t_in) + (lead[k] gt 1.5*t_in)
      let early_misplaced = early_misplaced + (wrong gt 0)
    end
    let k = k + 1
  end

  let errors = errors + count_errors + early_misplaced + strobe_misplaced
  let f_in_mhz = 1e-6/t_in
  echo "run $run at $&f_in_mhz MHz: count errors $&count_errors, early edges misplaced $&early_misplaced, strobes misplaced $&strobe_misplaced"

  if run_index eq 0
    let early_lead_ns_n8 = (lead[1] + lead[2])/2 * 1e9
    let early_lead_ns_n10 = lead[3] * 1e9
    let early_lead_ns_n12 = lead[4] * 1e9
    let early_lead_ns_n14 = lead[5] * 1e9
    let early_lead_ns_n16 = lead[6] * 1e9
    let strobe_delay_ns = (delay[5] + delay[6])/2 * 1e9
    echo "miscounts = $&errors"
    echo "strobe_delay_ns = $&strobe_delay_ns"
    echo "early_lead_ns_n8 = $&early_lead_ns_n8"
    echo "early_lead_ns_n10 = $&early_lead_ns_n10"
    echo "early_lead_ns_n12 = $&early_lead_ns_n12"
    echo "early_lead_ns_n14 = $&early_lead_ns_n14"
    echo "early_lead_ns_n16 = $&early_lead_ns_n16"
  else
    let top_mhz = 1e-6/t_in
    let top_early_lead_ns_n16 = (lead[1] + lead[2])/2 * 1e9
    let top_early_lead_ns_n8 = lead[3] * 1e9
    let top_strobe_delay_ns = (delay[1] + delay[2])/2 * 1e9
    echo "top_mhz = $&top_mhz"
    echo "top_miscounts = $&errors"
    echo "top_strobe_delay_ns = $&top_strobe_delay_ns"
    echo "top_early_lead_ns_n16 = $&top_early_lead_ns_n16"
    echo "top_early_lead_ns_n8 = $&top_early_lead_ns_n8"
  end
end
.endc

.end

velring codes, n_code written through the logic's registers, divider ratio and pump units at every code

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/swing_ref.sp
.include $ROOT/spice/prog_div.sp

* schedule of tests/cosim/codes_wrapper.sv
* reference edge c of the wrapper comes at t_ref0 + c*t_ref. Code k is written so that the logic
* enters ACQUIRE, with pump_en high, on edge first_acquire + spacing*k, after the 384 cycles of
* SETTLE. m[2:0] moves 379 edges before that (384 for the first code).
.param t_ref=20n
.param t_ref0=10n
.param first_acquire=395
.param spacing=388
.param t_edge=30p

* divider clock bursts
* one burst a code at N x 50 MHz, so that fb_clk runs at the reference, starting 6.5 reference
* periods before ACQUIRE, long after m[2:0] has moved. A burst ends two clk periods after the second
* feedback edge of its code, which leaves the counter one count past its load, so the first edge of
* the next code comes 2M - 2 clk periods into its burst (M of the code before) and one whole
* feedback period follows it. Every burst ends before ACQUIRE, so the strobe domain only ever holds
* the search setting of the loss-of-reference detector, and a gap between bursts cannot read as a
* missing reference.
.param t_burst0={t_ref0 + (first_acquire - 6.5)*t_ref}
.param t_stop={t_ref0 + (first_acquire + 4*spacing + 4)*t_ref}
.csparam t_ref={t_ref}
.csparam t_ref0={t_ref0}
.csparam first_acquire={first_acquire}
.csparam spacing={spacing}
.csparam t_stop={t_stop}

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* divider clock, the five bursts in series, through 50 ohm and a kit buffer
vclk0 clk_a 0 pulse(0 {vdd} {t_burst0} {t_edge} {t_edge} {1/800meg - t_edge} {1/400meg} 12)
vclk1 clk_b clk_a pulse(0 {vdd} {t_burst0 + spacing*t_ref} {t_edge} {t_edge} {1/1000meg - t_edge} {1/500meg} 18)
vclk2 clk_c clk_b pulse(0 {vdd} {t_burst0 + 2*spacing*t_ref} {t_edge} {t_edge} {1/1200meg - t_edge} {1/600meg} 22)
vclk3 clk_d clk_c pulse(0 {vdd} {t_burst0 + 3*spacing*t_ref} {t_edge} {t_edge} {1/1400meg - t_edge} {1/700meg} 26)
vclk4 clk_source clk_d pulse(0 {vdd} {t_burst0 + 4*spacing*t_ref} {t_edge} {t_edge} {1/1600meg - t_edge} {1/800meg} 30)
rclk clk_source clk_in 50
xclk_buffer clk clk_in vdd 0 sg13g2_buf_8

* dividers
xdiv2 clk div2 div2b vdd 0 tspc_div2
xdivm div2 m2 m1 m0 fb_clk fb_strobe fb_early vdd 0 prog_div

* pump with up held on, into a kit capacitor through an ammeter
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo
xpump high low low high m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd 0 charge_pump
vsense vctrl vctrl_load 0
xload0 vctrl_load 0 cap_cmim w=100u l=100u
xload1 vctrl_load 0 cap_cmim w=100u l=100u
xload2 vctrl_load 0 cap_cmim w=100u l=100u
xload3 vctrl_load 0 cap_cmim w=100u l=100u
xload4 vctrl_load 0 cap_cmim w=100u l=100u
xload5 vctrl_load 0 cap_cmim w=100u l=100u
xload6 vctrl_load 0 cap_cmim w=100u l=100u
xload7 vctrl_load 0 cap_cmim w=100u l=100u
xload8 vctrl_load 0 cap_cmim w=100u l=100u
xload9 vctrl_load 0 cap_cmim w=100u l=100u

* the logic's input buffers
xfb_buffer fb_logic fb_clk vdd 0 sg13g2_buf_1
xfb_detector fb_detector fb_clk vdd 0 sg13g2_buf_1
xstrobe_buffer strobe_logic fb_strobe vdd 0 sg13g2_buf_1
xearly_buffer early_logic fb_early vdd 0 sg13g2_buf_1
xup_buffer up_logic high vdd 0 sg13g2_buf_1
xdn_buffer dn_logic low vdd 0 sg13g2_buf_1

* logic in Icarus
* the wrapper makes the reference itself, because here it reaches no transistor, and an analog
* reference would cost a full matrix load at every one of its edges
aread [fb_logic strobe_logic early_logic up_logic dn_logic] [d_fb d_strobe d_early d_up d_dn]
+ to_logic
alogic [d_fb d_strobe d_early d_up d_dn]
+ [d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_m2 d_m1 d_m0 d_pump_en d_vctrl_hold]
+ null velring_ctrl
adrive [d_m2 d_m1 d_m0 d_pump_en d_vctrl_hold] [m2_logic m1_logic m0_logic pump_en_logic hold_logic]
+ to_analog
.model to_logic adc_bridge(in_low={0.5*vdd - 1m} in_high={0.5*vdd + 1m} rise_delay=10p fall_delay=10p)
.model velring_ctrl d_cosim(simulation="ivlng" sim_args=["codes.vvp"] delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* logic outputs through kit buffers
xm2_buffer m2 m2_logic vdd 0 sg13g2_buf_1
xm1_buffer m1 m1_logic vdd 0 sg13g2_buf_1
xm0_buffer m0 m0_logic vdd 0 sg13g2_buf_1
xpump_en_buffer pump_en pump_en_logic vdd 0 sg13g2_buf_1
xhold_buffer vctrl_hold hold_logic vdd 0 sg13g2_buf_1

* wires, 0.1 fF/um of planned route
cw_clk clk 0 10f
cw_div2 div2 0 5f
cw_div2b div2b 0 5f
cw_fb_clk fb_clk 0 10f
cw_fb_strobe fb_strobe 0 5f
cw_fb_early fb_early 0 5f
cw_m0 m0 0 10f
cw_m1 m1 0 10f
cw_m2 m2 0 10f
cw_pump_en pump_en 0 10f
cw_vctrl_hold vctrl_hold 0 10f
cw_v_mid v_mid 0 20f
cw_vbn_ref vbn_ref 0 20f
cw_nbias nbias 0 10f
cw_vctrl vctrl 0 20f

* start state
* vctrl starts parked, because the logic's outputs are low in the operating point and the hold
* is open there. The counter starts at 111 and the divider outputs low, as in the divider bench,
* so every burst meets the counter in a known state.
.ic v(vctrl)={0.54*vdd}
.ic v(xdivm.xq0.m)={vdd} v(xdivm.xq0.mb)=0 v(xdivm.xq0.s)={vdd} v(xdivm.xq0.sb)=0
+ v(xdivm.xq1.m)={vdd} v(xdivm.xq1.mb)=0 v(xdivm.xq1.s)={vdd} v(xdivm.xq1.sb)=0
+ v(xdivm.xq2.m)={vdd} v(xdivm.xq2.mb)=0 v(xdivm.xq2.s)={vdd} v(xdivm.xq2.sb)=0
+ v(xdivm.xst.m)=0 v(xdivm.xst.mb)={vdd} v(xdivm.xst.s)=0 v(xdivm.xst.sb)={vdd}
+ v(xdivm.xfb.m)={vdd} v(xdivm.xfb.mb)=0 v(xdivm.xfb.s)={vdd} v(xdivm.xfb.sb)=0
+ v(xdivm.xea.m)={vdd} v(xdivm.xea.mb)=0 v(xdivm.xea.s)={vdd} v(xdivm.xea.sb)=0
+ v(xdiv2.state)=0

* the XSPICE default trtol of 1 doubles the steps at every divider edge, and no figure here
* depends on edge timing
.options method=trap xtrtol=7

.control
set num_threads=1
shell iverilog -g2012 -o codes.vvp $ROOT/tests/cosim/codes_wrapper.sv $ROOT/rtl/velring_ctrl.sv $ROOT/rtl/velring_seq.sv $ROOT/rtl/velring_regs.sv $ROOT/rtl/velring_fb_detect.sv $ROOT/rtl/velring_fb_counter.sv $ROOT/rtl/velring_sync.sv
save v(vdd) v(clk) v(fb_clk) v(pump_en) v(vctrl) i(vsense)
tran 50p $&t_stop 0 10n

let half = v(vdd)[0]/2
let last = length(time) - 1
let t0 = time[0,last-1]
let t1 = time[1,last]
let current = i(vsense)
let i0 = current[0,last-1]
let i1 = current[1,last]
let code_errors = 0

* a run that stops early fails every code
let end_time = time[last]
let complete = end_time ge 0.999*t_stop

* rising crossings, interpolated between time points
let pass = 0
foreach node clk fb_clk pump_en
  let x = v($node)
  let x0 = x[0,last-1]
  let x1 = x[1,last]
  let rising = (x0 lt half) * (x1 ge half)
  let crossing = t0 + (half - x0) * (t1 - t0) / (x1 - x0 + (1 - rising))
  if pass eq 0
    let clk_rising = rising
    let clk_crossing = crossing
  end
  if pass eq 1
    let fb_rising = rising
    let fb_crossing = crossing
  end
  if pass eq 2
    let pump_rising = rising
    let pump_crossing = crossing
  end
  let pass = pass + 1
end

let k = 0
while k lt 5
  let m_value = k + 4
  let t_acquire = t_ref0 + (first_acquire + spacing*k)*t_ref
  let t_burst = t_acquire - 6.5*t_ref

  * feedback edges of the burst in order, a missing one stored as 1 s
  let fb_times = vector(8)
  let previous = t_burst
  let n = 0
  while n lt 8
    let mask = fb_rising * (fb_crossing gt previous) * (fb_crossing lt t_acquire)
    let previous = vecmin(mask * fb_crossing + (1 - mask))
    let fb_times[n] = previous
    let n = n + 1
  end

  * clk periods before the first feedback edge, and in every whole feedback period after it
  let mask = clk_rising * (clk_crossing gt t_burst) * (clk_crossing le fb_times[0])
  let lead = mean(mask) * length(mask)
  let periods = 0
  let wrong_periods = 0
  let ratio = 0
  let n = 0
  while n lt 7
    if fb_times[n+1] lt 1
      let mask = clk_rising * (clk_crossing gt fb_times[n]) * (clk_crossing le fb_times[n+1])
      let ratio = mean(mask) * length(mask)
      let periods = periods + 1
      let wrong_periods = wrong_periods + (abs(ratio - 2*m_value) gt 0.5)
    end
    let n = n + 1
  end

  * pump current over 50 ns of ACQUIRE, integrated on the simulator's own points so that
  * trapezoidal ringing of the capacitor current cancels
  let mask = pump_rising * (pump_crossing gt t_acquire - 2n) * (pump_crossing lt t_acquire + 3n)
  let pump_edges = mean(mask) * length(mask)
  let t_on = vecmin(mask * pump_crossing + (1 - mask))
  let middle = (t0 + t1)/2
  let window = (middle ge t_on + 20n) * (middle le t_on + 70n)
  let span = mean(window * (t1 - t0)) * length(window)
  let charge = mean(window * (i0 + i1)/2 * (t1 - t0)) * length(window)
  let pump_ua = 1e6 * charge / (span + (span eq 0))
  let units = pump_ua / 7.5

  let bad = (complete eq 0) + (periods lt 1) + (wrong_periods gt 0) + (abs(pump_edges - 1) gt 0.5)
  let bad = bad + (span lt 30n) + (abs(units - m_value) gt 0.15*m_value)
  let code_errors = code_errors + (bad gt 0)
  echo "divide by $&m_value: first feedback edge after $&lead clk periods, then $&ratio a feedback period in $&periods periods, $&wrong_periods wrong"
  echo "divide by $&m_value: pump $&pump_ua uA or $&units units over $&span s, $&pump_edges pump_en edges, run complete $&complete"
  let k = k + 1
end

echo "code_errors = $&code_errors"
.endc

.end

velring behavioural loop, N = 16 at 800 MHz

* make behavioural runs this in a folder of its own with the tt model header and the osdi set-up
.include header_tt.spice
.include ../spice/behavioural/bias.sp
.include ../spice/behavioural/swing_ref.sp
.include ../spice/behavioural/replica_bias.sp
.include ../spice/behavioural/vco_ring.sp
.include ../spice/behavioural/out_buffer.sp
.include ../spice/behavioural/out_buffer_dummy.sp
.include ../spice/behavioural/tspc_div2.sp
.include ../spice/behavioural/prog_div.sp
.include ../spice/behavioural/pfd.sp
.include ../spice/behavioural/charge_pump.sp
.include ../spice/loop_filter.sp

vsupply vdd 0 {vdd}

* 50 MHz reference
vref_clk ref_clk 0 pulse(0 {vdd} 18n 100p 100p 9.9n 20n)
rref ref_clk ref 1k

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref
xreplica vbn v_low vbp replica replica nbias vdd 0 replica_bias

* band 43 (101011) puts 803 MHz at vctrl = 0.65 V, so lock sits near 0.62 V
xvco vdd 0 vdd 0 vdd vdd vctrl vbn_ref vbp vbn o1p o1n o2p o2n o3p o3n vdd 0 vco_ring
+ f_base=330meg f_step=11meg kvco=100meg
xbuffer o1p o1n clk_out vdd 0 out_buffer
xdummy2 o2p o2n vdd 0 out_buffer_dummy
xdummy3 o3p o3n vdd 0 out_buffer_dummy

* feedback divider, M = 8
xdiv2 clk_out half_clk half_clkb vdd 0 tspc_div2
xdivm half_clk vdd 0 0 fb fb_strobe fb_early vdd 0 prog_div

* detector, pump and filter, 8 pump units
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vdd 0 0 vdd 0 v_mid vbn_ref vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter

* start 30 mV above lock. the filter has no dc path of its own, which lets the operating point carry
* this voltage onto both filter capacitors.
.ic v(vctrl)=0.65

.control
set num_threads=1
save v(ref) v(fb) v(vctrl) v(vdd) v(clk_out)

* keep the step limit at 10 ps. the xspice bridges detect a threshold crossing only at a time point,
* which puts up to one step of timing error on every divider and detector edge.
tran 5p 3u 0 10p

* detector error per reference cycle
let half = v(vdd)[0]/2
let cycles = floor((3u - 18n - 10n)/20n) + 1
let error = vector(cycles)
let k = 0
while k < cycles
  let count = k + 1
  meas tran ref_edge when v(ref)=$&half rise=$&count > /dev/null
  let start = ref_edge - 10n
  meas tran fb_edge when v(fb)=$&half rise=1 td=$&start > /dev/null
  let error[k] = fb_edge - ref_edge
  let edge_ns = ref_edge*1e9
  let error_ps = error[k]*1e12
  echo "cycle $&count  ref edge $&edge_ns ns  error $&error_ps ps"
  let k = k + 1
end

* lock over the last 20 cycles
let worst_ps = vecmax(abs(error[cycles-20,cycles-1]))*1e12
let mean_ps = mean(error[cycles-20,cycles-1])*1e12
let vctrl_end = v(vctrl)[length(v(vctrl))-1]
meas tran out_first when v(clk_out)=$&half rise=1 td=2.5u > /dev/null
meas tran out_last when v(clk_out)=$&half rise=321 td=2.5u > /dev/null
let f_out_mhz = 320/(out_last - out_first)/1e6
echo "worst error $&worst_ps ps, mean error $&mean_ps ps"
echo "vctrl $&vctrl_end V, output $&f_out_mhz MHz"
let locked = 0
if worst_ps < 200
  let locked = 1
end
echo "locked = $&locked"
.endc
.end

feedback divider count and strobe placement, N = 8 to 16 from an 880 MHz output buffer

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/prog_div.sp

vsupply vdd 0 {vdd}

* ring swing at 880 MHz, both phases
vinp inp 0 sin(0.725 0.425 880meg 0 0 0)
vinn inn 0 sin(0.725 0.425 880meg 0 0 180)

* code levels
xhigh hi vdd 0 sg13g2_tiehi
xlow lo vdd 0 sg13g2_tielo

* n = 8, m[2:0] = 000
xbuffer_8 inp inn clk_8 vdd 0 out_buffer
xclock_load_8 clk_load_8 clk_8 vdd 0 sg13g2_buf_8
cclock_8 clk_8 0 100f
xdiv2_8 clk_8 half_8 halfb_8 vdd 0 tspc_div2
xdivm_8 half_8 lo lo lo fb_8 strobe_8 vdd 0 prog_div
xfb_load_8 fb_load_8 fb_8 vdd 0 sg13g2_buf_1
xstrobe_load_8 strobe_load_8 strobe_8 vdd 0 sg13g2_buf_1

* n = 10, m[2:0] = 001
xbuffer_10 inp inn clk_10 vdd 0 out_buffer
xclock_load_10 clk_load_10 clk_10 vdd 0 sg13g2_buf_8
cclock_10 clk_10 0 100f
xdiv2_10 clk_10 half_10 halfb_10 vdd 0 tspc_div2
xdivm_10 half_10 lo lo hi fb_10 strobe_10 vdd 0 prog_div
xfb_load_10 fb_load_10 fb_10 vdd 0 sg13g2_buf_1
xstrobe_load_10 strobe_load_10 strobe_10 vdd 0 sg13g2_buf_1

* n = 12, m[2:0] = 010
xbuffer_12 inp inn clk_12 vdd 0 out_buffer
xclock_load_12 clk_load_12 clk_12 vdd 0 sg13g2_buf_8
cclock_12 clk_12 0 100f
xdiv2_12 clk_12 half_12 halfb_12 vdd 0 tspc_div2
xdivm_12 half_12 lo hi lo fb_12 strobe_12 vdd 0 prog_div
xfb_load_12 fb_load_12 fb_12 vdd 0 sg13g2_buf_1
xstrobe_load_12 strobe_load_12 strobe_12 vdd 0 sg13g2_buf_1

* n = 14, m[2:0] = 011
xbuffer_14 inp inn clk_14 vdd 0 out_buffer
xclock_load_14 clk_load_14 clk_14 vdd 0 sg13g2_buf_8
cclock_14 clk_14 0 100f
xdiv2_14 clk_14 half_14 halfb_14 vdd 0 tspc_div2
xdivm_14 half_14 lo hi hi fb_14 strobe_14 vdd 0 prog_div
xfb_load_14 fb_load_14 fb_14 vdd 0 sg13g2_buf_1
xstrobe_load_14 strobe_load_14 strobe_14 vdd 0 sg13g2_buf_1

* n = 16, m[2:0] = 100
xbuffer_16 inp inn clk_16 vdd 0 out_buffer
xclock_load_16 clk_load_16 clk_16 vdd 0 sg13g2_buf_8
cclock_16 clk_16 0 100f
xdiv2_16 clk_16 half_16 halfb_16 vdd 0 tspc_div2
xdivm_16 half_16 hi lo lo fb_16 strobe_16 vdd 0 prog_div
xfb_load_16 fb_load_16 fb_16 vdd 0 sg13g2_buf_1
xstrobe_load_16 strobe_load_16 strobe_16 vdd 0 sg13g2_buf_1

* start state
* the counter starts at 111, so the first fb_clk edge comes on the first divide-by-2 edge and
* the run stays short. fb_clk and fb_strobe start low.
.ic v(xdivm_8.xq0.m)={vdd} v(xdivm_8.xq0.mb)=0 v(xdivm_8.xq0.s)={vdd} v(xdivm_8.xq0.sb)=0
+ v(xdivm_8.xq1.m)={vdd} v(xdivm_8.xq1.mb)=0 v(xdivm_8.xq1.s)={vdd} v(xdivm_8.xq1.sb)=0
+ v(xdivm_8.xq2.m)={vdd} v(xdivm_8.xq2.mb)=0 v(xdivm_8.xq2.s)={vdd} v(xdivm_8.xq2.sb)=0
+ v(xdivm_8.xst.m)=0 v(xdivm_8.xst.mb)={vdd} v(xdivm_8.xst.s)=0 v(xdivm_8.xst.sb)={vdd}
+ v(xdivm_8.xfb.m)={vdd} v(xdivm_8.xfb.mb)=0 v(xdivm_8.xfb.s)={vdd} v(xdivm_8.xfb.sb)=0
+ v(xdiv2_8.state)=0
.ic v(xdivm_10.xq0.m)={vdd} v(xdivm_10.xq0.mb)=0 v(xdivm_10.xq0.s)={vdd} v(xdivm_10.xq0.sb)=0
+ v(xdivm_10.xq1.m)={vdd} v(xdivm_10.xq1.mb)=0 v(xdivm_10.xq1.s)={vdd} v(xdivm_10.xq1.sb)=0
+ v(xdivm_10.xq2.m)={vdd} v(xdivm_10.xq2.mb)=0 v(xdivm_10.xq2.s)={vdd} v(xdivm_10.xq2.sb)=0
+ v(xdivm_10.xst.m)=0 v(xdivm_10.xst.mb)={vdd} v(xdivm_10.xst.s)=0 v(xdivm_10.xst.sb)={vdd}
+ v(xdivm_10.xfb.m)={vdd} v(xdivm_10.xfb.mb)=0 v(xdivm_10.xfb.s)={vdd} v(xdivm_10.xfb.sb)=0
+ v(xdiv2_10.state)=0
.ic v(xdivm_12.xq0.m)={vdd} v(xdivm_12.xq0.mb)=0 v(xdivm_12.xq0.s)={vdd} v(xdivm_12.xq0.sb)=0
+ v(xdivm_12.xq1.m)={vdd} v(xdivm_12.xq1.mb)=0 v(xdivm_12.xq1.s)={vdd} v(xdivm_12.xq1.sb)=0
+ v(xdivm_12.xq2.m)={vdd} v(xdivm_12.xq2.mb)=0 v(xdivm_12.xq2.s)={vdd} v(xdivm_12.xq2.sb)=0
+ v(xdivm_12.xst.m)=0 v(xdivm_12.xst.mb)={vdd} v(xdivm_12.xst.s)=0 v(xdivm_12.xst.sb)={vdd}
+ v(xdivm_12.xfb.m)={vdd} v(xdivm_12.xfb.mb)=0 v(xdivm_12.xfb.s)={vdd} v(xdivm_12.xfb.sb)=0
+ v(xdiv2_12.state)=0
.ic v(xdivm_14.xq0.m)={vdd} v(xdivm_14.xq0.mb)=0 v(xdivm_14.xq0.s)={vdd} v(xdivm_14.xq0.sb)=0
+ v(xdivm_14.xq1.m)={vdd} v(xdivm_14.xq1.mb)=0 v(xdivm_14.xq1.s)={vdd} v(xdivm_14.xq1.sb)=0
+ v(xdivm_14.xq2.m)={vdd} v(xdivm_14.xq2.mb)=0 v(xdivm_14.xq2.s)={vdd} v(xdivm_14.xq2.sb)=0
+ v(xdivm_14.xst.m)=0 v(xdivm_14.xst.mb)={vdd} v(xdivm_14.xst.s)=0 v(xdivm_14.xst.sb)={vdd}
+ v(xdivm_14.xfb.m)={vdd} v(xdivm_14.xfb.mb)=0 v(xdivm_14.xfb.s)={vdd} v(xdivm_14.xfb.sb)=0
+ v(xdiv2_14.state)=0
.ic v(xdivm_16.xq0.m)={vdd} v(xdivm_16.xq0.mb)=0 v(xdivm_16.xq0.s)={vdd} v(xdivm_16.xq0.sb)=0
+ v(xdivm_16.xq1.m)={vdd} v(xdivm_16.xq1.mb)=0 v(xdivm_16.xq1.s)={vdd} v(xdivm_16.xq1.sb)=0
+ v(xdivm_16.xq2.m)={vdd} v(xdivm_16.xq2.mb)=0 v(xdivm_16.xq2.s)={vdd} v(xdivm_16.xq2.sb)=0
+ v(xdivm_16.xst.m)=0 v(xdivm_16.xst.mb)={vdd} v(xdivm_16.xst.s)=0 v(xdivm_16.xst.sb)={vdd}
+ v(xdivm_16.xfb.m)={vdd} v(xdivm_16.xfb.mb)=0 v(xdivm_16.xfb.s)={vdd} v(xdivm_16.xfb.sb)=0
+ v(xdiv2_16.state)=0

.options method=trap
.tran 20p 150n 0 20p

.control
set num_threads=1
save v(vdd) v(fb_8) v(strobe_8) v(fb_10) v(strobe_10) v(fb_12) v(strobe_12) v(fb_14) v(strobe_14) v(fb_16) v(strobe_16)
run

let t_in = 1/880e6
let half = v(vdd)[0]/2
let last = length(time) - 1
let t0 = time[0,last-1]
let t1 = time[1,last]
let miscounts = 0

* a run that stops early counts against the divider
let end_time = 0
let end_time = time[last]
if end_time lt 149.9e-9
  let miscounts = 1
end

let delay_sum = 0
let delay_count = 0

foreach n 8 10 12 14 16
  let divide = $n

  * n = 16 has room for only seven periods after edge 2 in 150 ns
  let edges = 8
  if divide eq 16
    let edges = 7
  end
  let count = edges + 2

  * rising crossings, interpolated between time points
  * a missing edge is stored as 1 s, so it fails every check below.
  let pass = 0
  foreach node fb_$n strobe_$n
    let x = v($node)
    let x0 = x[0,last-1]
    let x1 = x[1,last]
    let rising = (x0 lt half) * (x1 ge half)
    let crossing = t0 + (half - x0) * (t1 - t0) / (x1 - x0 + (1 - rising))
    let found = vector(count)
    let previous = 0
    let k = 0
    while k lt count
      let mask = rising * (crossing gt previous)
      let previous = vecmin(mask * crossing + (1 - mask))
      let found[k] = previous
      let k = k + 1
    end
    if pass eq 0
      let fb_times = found
    else
      let strobe_times = found
    end
    let pass = pass + 1
  end

  * count from fb_clk edge 2 to edge 2 + edges
  let first = fb_times[1]
  let final = fb_times[count - 1]
  let missing = (first gt 0.5) + (final gt 0.5)
  if missing gt 0
    let error = missing
  else
    let error = floor((final - first) / t_in + 0.5) - edges * divide
  end
  let miscounts = miscounts + abs(error)

  * one strobe per fb_clk period, half a divide-by-2 period late
  let misplaced = 0
  let k = 0
  while k lt count
    let delay = strobe_times[k] - fb_times[k]
    let wrong = (delay lt 0.5 * t_in) + (delay gt 1.5 * t_in)
    let misplaced = misplaced + wrong
    if (divide eq 16) and (wrong eq 0)
      let delay_sum = delay_sum + delay
      let delay_count = delay_count + 1
    end
    let k = k + 1
  end
  let miscounts = miscounts + misplaced

  let cycles = floor((final - first) / t_in + 0.5)
  if missing gt 0
    let cycles = 0
  end
  echo "chain n $n, $&cycles input cycles over $&edges feedback periods, count error $&error, strobes misplaced $&misplaced"
end

if delay_count gt 0
  let strobe_delay_ns = delay_sum / delay_count * 1e9
else
  let strobe_delay_ns = -1
end
echo "miscounts = $&miscounts"
echo "strobe_delay_ns = $&strobe_delay_ns"
.endc

.end

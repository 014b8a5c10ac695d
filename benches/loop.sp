velring closed loop at N = 16, transistor analog top from a placed phase step

* the loop bench puts the corner header, the leaf cells, the parents above them and the kit's
* standard cells here as .include lines, then these parameters as .param lines:
*   band       preset band, 0 to 63
*   vctrl0     control voltage at the start, on both filter capacitors
*   t_ref      first reference edge at the source
*   t_stop     end of the run if it has not held lock by then
*   t_min      earliest end of the run
*   t_step     largest time step
*   dvdd       supply step once lock has held, 0 for none
*   t_after    length of the run after the supply step

* supplies
* the tie cells and load buffers sit on a supply of their own through 1 ohm and 10 pF. An ss_hot
* run with them on the ideal source stopped with a time step too small at that source's branch.
vdd vdd supply_drop {vdd}
vbench vdd_bench_source supply_drop {vdd}

* supply step, as a constant current into 1 nF for 10 ns so that the ramp is linear
esupply supply_drop 0 supply_ramp 0 1
isupply 0 supply_ramp dc 0
csupply supply_ramp 0 1n
rsupply supply_ramp 0 1g
rbench vdd_bench_source vdd_bench 1
cbench vdd_bench 0 10p

* static codes from one tie cell a level, M = 8
* each band bit reaches its level through 1 ohm and the other level through 1 Tohm, so that one
* pair of tie cells serves every band. A kit cell for each input costs 6% more CPU a step.
.param bit5={floor(band/32)-2*floor(band/64)} bit4={floor(band/16)-2*floor(band/32)}
.param bit3={floor(band/8)-2*floor(band/16)} bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
xcode_high code_high vdd_bench 0 sg13g2_tiehi
xcode_low code_low vdd_bench 0 sg13g2_tielo
rband5_high band5 code_high {1 + 1e12*(1 - bit5)}
rband5_low band5 code_low {1 + 1e12*bit5}
rband4_high band4 code_high {1 + 1e12*(1 - bit4)}
rband4_low band4 code_low {1 + 1e12*bit4}
rband3_high band3 code_high {1 + 1e12*(1 - bit3)}
rband3_low band3 code_low {1 + 1e12*bit3}
rband2_high band2 code_high {1 + 1e12*(1 - bit2)}
rband2_low band2 code_low {1 + 1e12*bit2}
rband1_high band1 code_high {1 + 1e12*(1 - bit1)}
rband1_low band1 code_low {1 + 1e12*bit1}
rband0_high band0 code_high {1 + 1e12*(1 - bit0)}
rband0_low band0 code_low {1 + 1e12*bit0}

* 50 MHz reference through a kit buffer
vref ref_src 0 pulse(0 {vdd} {t_ref} 50p 50p 9.95n 20n)
xref ref_clk ref_src vdd_bench 0 sg13g2_buf_2

xtop ref_clk band5 band4 band3 band2 band1 band0 code_high code_low code_low code_high code_low
+ clk_out fb_clk fb_strobe fb_early up dn vctrl vdd 0 clockgen_analog

* loads: clk_out drives one buf_8 and 100 fF, the logic reads the rest through kit buffers
xclk_load clk_load clk_out vdd_bench 0 sg13g2_buf_8
cclk_load clk_out 0 100f
xup_load up_load up vdd_bench 0 sg13g2_buf_1
xdn_load dn_load dn vdd_bench 0 sg13g2_buf_1
xstrobe_load strobe_load fb_strobe vdd_bench 0 sg13g2_buf_1
xearly_load early_load fb_early vdd_bench 0 sg13g2_buf_1

* start state
* the ring is kicked off balance, the filter holds vctrl0, the ÷2 and the ÷M flip-flops are
* cleared with fb_clk's flop set, and the detector is cleared and armed. From the operating point
* the detector can come up with up or dn set and pump vctrl for the whole time before the first
* reference edge.
.ic v(xtop.o1p)={vdd} v(xtop.o1n)={0.5*vdd}
.ic v(vctrl)={vctrl0} v(xtop.xfilter.zero)={vctrl0}
.ic v(xtop.xdiv2.state)=0
.ic v(xtop.xdivm.xq0.m)=0 v(xtop.xdivm.xq0.mb)={vdd} v(xtop.xdivm.xq0.sb)={vdd} v(xtop.xdivm.xq0.s)=0
.ic v(xtop.xdivm.xq1.m)=0 v(xtop.xdivm.xq1.mb)={vdd} v(xtop.xdivm.xq1.sb)={vdd} v(xtop.xdivm.xq1.s)=0
.ic v(xtop.xdivm.xq2.m)=0 v(xtop.xdivm.xq2.mb)={vdd} v(xtop.xdivm.xq2.sb)={vdd} v(xtop.xdivm.xq2.s)=0
.ic v(xtop.xdivm.xfb.m)={vdd} v(xtop.xdivm.xfb.mb)=0 v(xtop.xdivm.xfb.sb)=0 v(xtop.xdivm.xfb.s)={vdd}
.ic v(xtop.xdivm.xst.m)=0 v(xtop.xdivm.xst.mb)={vdd} v(xtop.xdivm.xst.sb)={vdd} v(xtop.xdivm.xst.s)=0
.ic v(xtop.xpfd.up_state)=0 v(xtop.xpfd.up_stateb)={vdd}
.ic v(xtop.xpfd.dn_state)=0 v(xtop.xpfd.dn_stateb)={vdd}
.ic v(xtop.xpfd.ref_armed)={vdd} v(xtop.xpfd.ref_armedb)=0
.ic v(xtop.xpfd.fb_armed)={vdd} v(xtop.xpfd.fb_armedb)=0
.ic v(xtop.xpfd.reset_ramp)=0 v(xtop.xpfd.resetb)={vdd} v(xtop.xpfd.reset)=0

* sparse solver
.option klu

.csparam vdd={vdd} t_ref={t_ref} t_stop={t_stop} t_min={t_min} t_step={t_step}
.csparam dvdd={dvdd} t_end={t_stop + t_after} t_after={t_after}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xfilter.zero) i(vdd) v(vdd)

* run in 50 ns pieces from t_min on, and stop once the last 20 reference edges each found a
* feedback edge within 200 ps. The bench judges lock again from the written edges.
let half = 0.5*vdd
let until = t_min
let held = 0
stop when time > $&until
tran $&t_step $&t_end 0 $&t_step
while until < t_stop
  let held = 0
  let edge = t_ref + 20n*floor((until - t_ref - 1n)/20n)
  while held < 20
    let from = edge - 8n
    let reference = -1
    let feedback = 1
    meas tran reference when v(ref_clk)=$&half rise=1 from=$&from
    meas tran feedback when v(fb_clk)=$&half rise=1 from=$&from
    if abs(feedback - reference) > 200p
      break
    end
    let held = held + 1
    let edge = edge - 20n
  end
  echo held $&held at $&until
  if held >= 20
    break
  end
  let until = until + 50n
  delete all
  stop when time > $&until
  resume
end

* supply step after lock
if held >= 20
  if abs(dvdd) > 0
    let ramp_current = 1n*dvdd/10n
    let ramp_until = until + 10n
    let run_end = until + t_after
    echo supply step of $&dvdd V from $&until
    delete all
    alter isupply dc = $&ramp_current
    stop when time > $&ramp_until
    resume
    alter isupply dc = 0
    delete all
    stop when time > $&run_end
    resume
  end
end
wrdata loop.txt v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xfilter.zero) i(vdd) v(vdd)
.endc

.end

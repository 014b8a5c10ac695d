velring closed loop at N = 16, transistor analog top from a placed phase step

* the loop bench puts the corner header, the leaf cells, the parents above them and the kit's
* standard cells here as .include lines, then these parameters as .param lines:
*   band       preset band, 0 to 63
*   vctrl0     control voltage at the start, on both filter capacitors
*   band_line  1 to start the band line at vbn0, 0 to start it from the operating point
*   vbn0       band line voltage at the start, the tails' side of the band line filter
*   t_ref      first reference edge at the source
*   t_stop     end of the run if it has not held lock by then
*   t_min      earliest end of the run
*   t_step     largest time step
*   dvdd       supply step once lock has held, 0 for none
*   t_after    length of the run after the supply step
*   logic      1 for the control logic in Icarus in place of the tie cells, with
*   handover_ps  the instant the logic leaves its pre-roll for the real signals, in ps
*   decide_edge  the reference edge of the run on which the logic uses a window's count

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
rm2 m2 code_high 1
rm1 m1 code_low 1
rm0 m0 code_low 1

.if (logic == 0)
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
rpump_en pump_en code_high 1
rhold vctrl_hold code_low 1
.else
vband5 band5_set 0 {bit5*vdd}
vband4 band4_set 0 {bit4*vdd}
vband3 band3_set 0 {bit3*vdd}
vband2 band2_set 0 {bit2*vdd}
vband1 band1_set 0 {bit1*vdd}
vband0 band0_set 0 {bit0*vdd}

* logic in Icarus, through tests/cosim/loop_wrapper.sv
* a calibration from reset takes about 56 us, far beyond a transistor run, so the wrapper first
* clocks the logic on a synthetic reference, fb_early, fb_clk and fb_strobe of 10 ps a cycle. It
* resets the logic and writes the preset band and band_force through the register bus, and the
* logic goes through SETTLE and ACQUIRE to LOCKED by its own rules, while the analog side holds the
* preset band with the pump on and vctrl_hold low. The pre-roll stops with the counting window
* placed so that a count is used on reference edge decide_edge of the run. At handover_ps, before
* the first real edge, the wrapper hands the logic's inputs to the buffered real signals and its
* outputs to the analog side, and the logic runs by its own rules from then on. It logs every
* change of state, lock, ref_lost and band, the window counts used and the samples of every
* strobe to logic_states.txt.
* XSPICE outputs are low in the operating point, so the band leaves the logic as its difference
* from the preset band and pump_en as its inverse, and both are restored here. Otherwise the band
* line filter would start from band 0 and take its 12 us to settle. m[2:0] stays on its tie
* cells, because the logic holds m_o at 100 throughout, which the wrapper checks at the handover.
xref_logic ref_logic ref_clk vdd_bench 0 sg13g2_buf_1
xfb_logic fb_logic fb_clk vdd_bench 0 sg13g2_buf_1
aread [ref_logic fb_logic strobe_load early_load up_load dn_load]
+ [d_ref d_fb d_strobe d_early d_up d_dn] to_logic
alogic [d_ref d_fb d_strobe d_early d_up d_dn]
+ [d_change5 d_change4 d_change3 d_change2 d_change1 d_change0 d_pump_off d_hold]
+ null loop_logic
apreset [band5_set band4_set band3_set band2_set band1_set band0_set]
+ [d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0] to_logic
axor5 [d_change5 d_preset5] d_band5 band_restore
axor4 [d_change4 d_preset4] d_band4 band_restore
axor3 [d_change3 d_preset3] d_band3 band_restore
axor2 [d_change2 d_preset2] d_band2 band_restore
axor1 [d_change1 d_preset1] d_band1 band_restore
axor0 [d_change0 d_preset0] d_band0 band_restore
apump d_pump_off d_pump_en pump_restore
adrive [d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_pump_en d_hold]
+ [band5_logic band4_logic band3_logic band2_logic band1_logic band0_logic pump_en_logic hold_logic]
+ to_analog
.model to_logic adc_bridge(in_low={0.5*vdd - 1m} in_high={0.5*vdd + 1m} rise_delay=10p fall_delay=10p)
* d_cosim cuts the time step back to a logic output that comes more than its delay before the
* step's end. Once the recomputed step fails and is shortened again, it ends before the logic's
* own time, and the Icarus shim reports a time reversal. The delay therefore stays above the
* largest step, so that no output cuts a step.
.model loop_logic d_cosim(simulation="ivlng" sim_args=["loop_logic.vvp"] delay={t_step + 5e-12})
.model band_restore d_xor(rise_delay=10p fall_delay=10p)
.model pump_restore d_inverter(rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* logic outputs through kit buffers
xband5 band5 band5_logic vdd_bench 0 sg13g2_buf_1
xband4 band4 band4_logic vdd_bench 0 sg13g2_buf_1
xband3 band3 band3_logic vdd_bench 0 sg13g2_buf_1
xband2 band2 band2_logic vdd_bench 0 sg13g2_buf_1
xband1 band1 band1_logic vdd_bench 0 sg13g2_buf_1
xband0 band0 band0_logic vdd_bench 0 sg13g2_buf_1
xpump_en pump_en pump_en_logic vdd_bench 0 sg13g2_buf_1
xhold vctrl_hold hold_logic vdd_bench 0 sg13g2_buf_1

* XSPICE would otherwise cut trtol to 1, and the runs without the logic use the default of 7
.options xtrtol=7
.csparam band={band} handover_ps={handover_ps} decide_edge={decide_edge}
.endif

* 50 MHz reference through a kit buffer
vref ref_src 0 pulse(0 {vdd} {t_ref} 50p 50p 9.95n 20n)
xref ref_clk ref_src vdd_bench 0 sg13g2_buf_2

xtop ref_clk band5 band4 band3 band2 band1 band0 m2 m1 m0 pump_en vctrl_hold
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
.if (band_line == 1)
.ic v(xtop.vbn)={vbn0}
.endif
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
.csparam logic={logic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xfilter.zero) i(vdd) v(vdd) v(xtop.vbn)
if logic = 1
  shell rm -f loop_logic.vvp logic_states.txt
  shell iverilog -g2012 -o loop_logic.vvp -Ploop_wrapper.PresetBand=$&band -Ploop_wrapper.HandoverPs=$&handover_ps -Ploop_wrapper.DecideEdge=$&decide_edge $ROOT/tests/cosim/loop_wrapper.sv $ROOT/rtl/velring_ctrl.sv $ROOT/rtl/velring_seq.sv $ROOT/rtl/velring_regs.sv $ROOT/rtl/velring_fb_detect.sv $ROOT/rtl/velring_fb_counter.sv $ROOT/rtl/velring_sync.sv
end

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
wrdata loop.txt v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xfilter.zero) i(vdd) v(vdd) v(xtop.vbn)
.endc

.end

current_design velring_ctrl

# clocks
# the feedback clocks run at the highest search frequency, the top band at ff_cold (1200.13 MHz)
# over 8. fb_strobe and fb_early are the /2 falling edges one output period after and before
# each fb_clk edge.
set ref_period 20.0
set fb_period 6.667
set out_period 0.833

create_clock -name ref_clk -period $ref_period [get_ports ref_clk_i]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk_i]
create_clock -name fb_strobe -period $fb_period \
  -waveform [list $out_period [expr {$out_period + $fb_period / 2}]] [get_ports fb_strobe_i]
create_clock -name fb_early -period $fb_period \
  -waveform [list [expr {$fb_period - $out_period}] [expr {1.5 * $fb_period - $out_period}]] \
  [get_ports fb_early_i]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# crossings
# The reference is asynchronous to the feedback clocks. The strobe domain's flags reach it through
# the velring_sync u_sync_ref, and its settings go back through u_sync_strobe. fb_strobe and
# fb_early sample the 2-bit gray reference count directly, because either neighbour is a valid
# read. fb_clk, fb_strobe and fb_early come from one divider, so the paths among them stay timed.
set_clock_groups -name velring_async -asynchronous \
  -group [get_clocks ref_clk] \
  -group [get_clocks {fb_strobe fb_early}]

# The gray feedback count crosses to the reference through the velring_sync u_sync_fb_count. Its
# bits must arrive within one feedback period at the 200 MHz that the search can reach, so the
# data path is bounded instead of cut.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb_clk] \
  -to [get_pins {u_sync_fb_count.meta_q*/D}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# the pump stop clears pump_en_o through a gate without waiting for a reference edge
set_false_path -from [get_clocks fb_clk] -to [get_ports pump_en_o]

# the reset is released in each domain through a velring_sync on a constant 1
set_false_path -from [get_ports rst_ni]

# the detector pulses are asynchronous and sampled directly at fb_early and fb_strobe
set_false_path -from [get_ports {up_i dn_i}]

# register bus
set bus_delay [expr {0.2 * $ref_period}]
set_input_delay $bus_delay -clock ref_clk [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set_output_delay $bus_delay -clock ref_clk [get_ports {prdata_o[*]}]

# settings to the oscillator, divider and pump
set_output_delay $bus_delay -clock ref_clk \
  [get_ports {band_o[*] m_o[*] pump_en_o vctrl_hold_o lock_o ref_lost_o}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

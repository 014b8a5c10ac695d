pump with both switches held on at m = 100, and the loop filter, noise currents into vctrl
.include /work/dev/base_tt/header.spice
.include /work/wt/core/runs/v5a/cells.spice
.include /work/wt/core/spice/swing_ref.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param control=0.603770128867
* the command inserts the corner header, the cells, the kit standard cells and .param control

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* static levels
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

* up and dn on together, as during the reset pulse in lock
xpump high low high low high low low high low v_mid vbn_ref vctrl_pump vdd 0 charge_pump
vhold_pump vctrl_pump 0 dc {control} ac 1
hsense_pump sense_pump 0 vhold_pump 1

* filter alone, vctrl held at the same level
xfilter vctrl_filter 0 loop_filter
vhold_filter vctrl_filter 0 dc {control} ac 1
hsense_filter sense_filter 0 vhold_filter 1

cw_vbn_ref vbn_ref 0 20f
cw_nbias nbias 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(sense_pump) vhold_pump dec 4 1e4 1e9 1
setplot noise1
wrdata noise_pump.txt onoise_spectrum
noise v(sense_filter) vhold_filter dec 4 1e4 1e9 1
setplot noise3
wrdata noise_filter.txt onoise_spectrum
.endc
.end

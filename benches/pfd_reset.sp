pfd reset width, lead, lag and zero offset at 50 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vsense vdd pfd_vdd 0

* reference, rising at 5 ns + k * 20 ns
vref ref_source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)

* feedback, 2 ns late in cycles 1 to 3, 2 ns early in 4 to 6, aligned in 7 to 9
* cycle 0 has a reference edge only. the detector can power up with dn set, and with equal
* frequencies it would then read the 2 ns lag as an 18 ns lead for the whole run.
vlate fb_source fb_early pulse(0 {vdd} 27n 50p 50p 9.95n 20n 3)
vearly fb_early fb_aligned pulse(0 {vdd} 83n 50p 50p 9.95n 20n 3)
valigned fb_aligned 0 pulse(0 {vdd} 145n 50p 50p 9.95n 20n 3)

xref_buffer ref ref_source vdd 0 sg13g2_buf_2
xfb_buffer fb fb_source vdd 0 sg13g2_buf_2

xpfd ref fb up upb dn dnb pfd_vdd 0 pfd

cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f

.options method=trap

.control
set num_threads=1
tran 2p 205n
let half = v(vdd)[0]/2

* lagging fb, cycle 3 with ref at 65 ns
meas tran up_rise_lag when v(up)=half rise=1 td=64n
meas tran up_fall_lag when v(up)=half fall=1 td=64n
meas tran dn_rise_lag when v(dn)=half rise=1 td=64n
meas tran dn_fall_lag when v(dn)=half fall=1 td=64n
let up_width_ps = 1e12*(up_fall_lag - up_rise_lag)
let dn_width_ps = 1e12*(dn_fall_lag - dn_rise_lag)

* leading fb, cycle 6 with ref at 125 ns
meas tran up_rise_lead when v(up)=half rise=1 td=122n
meas tran up_fall_lead when v(up)=half fall=1 td=122n
meas tran dn_rise_lead when v(dn)=half rise=1 td=122n
meas tran dn_fall_lead when v(dn)=half fall=1 td=122n
let up_lead_ps = 1e12*(up_fall_lead - up_rise_lead)
let dn_lead_ps = 1e12*(dn_fall_lead - dn_rise_lead)

* aligned edges, cycle 9 with ref at 185 ns
meas tran up_rise_zero when v(up)=half rise=1 td=184n
meas tran up_fall_zero when v(up)=half fall=1 td=184n
meas tran dn_rise_zero when v(dn)=half rise=1 td=184n
meas tran dn_fall_zero when v(dn)=half fall=1 td=184n
meas tran upb_fall_zero when v(upb)=half fall=1 td=184n
meas tran upb_rise_zero when v(upb)=half rise=1 td=184n
meas tran dnb_fall_zero when v(dnb)=half fall=1 td=184n
meas tran dnb_rise_zero when v(dnb)=half rise=1 td=184n
let reset_ps = 1e12*(min(up_fall_zero, dn_fall_zero) - max(up_rise_zero, dn_rise_zero))

* complement skew on the last cycle of every phase
meas tran upb_fall_lag when v(upb)=half fall=1 td=64n
meas tran upb_rise_lag when v(upb)=half rise=1 td=64n
meas tran dnb_fall_lag when v(dnb)=half fall=1 td=64n
meas tran dnb_rise_lag when v(dnb)=half rise=1 td=64n
meas tran upb_fall_lead when v(upb)=half fall=1 td=122n
meas tran upb_rise_lead when v(upb)=half rise=1 td=122n
meas tran dnb_fall_lead when v(dnb)=half fall=1 td=122n
meas tran dnb_rise_lead when v(dnb)=half rise=1 td=122n
let skew = abs(upb_fall_lag - up_rise_lag)
let skew = max(skew, abs(upb_rise_lag - up_fall_lag))
let skew = max(skew, abs(dnb_fall_lag - dn_rise_lag))
let skew = max(skew, abs(dnb_rise_lag - dn_fall_lag))
let skew = max(skew, abs(upb_fall_lead - up_rise_lead))
let skew = max(skew, abs(upb_rise_lead - up_fall_lead))
let skew = max(skew, abs(dnb_fall_lead - dn_rise_lead))
let skew = max(skew, abs(dnb_rise_lead - dn_fall_lead))
let skew = max(skew, abs(upb_fall_zero - up_rise_zero))
let skew = max(skew, abs(upb_rise_zero - up_fall_zero))
let skew = max(skew, abs(dnb_fall_zero - dn_rise_zero))
let skew = max(skew, abs(dnb_rise_zero - dn_fall_zero))
let skew_ps = 1e12*skew

* detector supply over the aligned cycles
meas tran supply_current avg i(vsense) from=145n to=205n
let supply_ua = 1e6*supply_current

echo "reset_ps = $&reset_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "skew_ps = $&skew_ps"
echo "up_lead_ps = $&up_lead_ps"
echo "dn_lead_ps = $&dn_lead_ps"
echo "supply_ua = $&supply_ua"
.endc

.end

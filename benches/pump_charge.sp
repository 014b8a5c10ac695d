velring charge pump, charge per locked cycle and held currents at M = 8

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/swing_ref.sp

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* code 100, pump enabled, hold open
xtie_m2 m2 vdd 0 sg13g2_tiehi
xtie_m1 m1 vdd 0 sg13g2_tielo
xtie_m0 m0 vdd 0 sg13g2_tielo
xtie_enable pump_en vdd 0 sg13g2_tiehi
xtie_hold vctrl_hold vdd 0 sg13g2_tielo

* up and dn both on for 300 ps every 20 ns, as in lock. each pin has its own buffer fed by its own
* source, so true and complement edges go through matched paths.
vdrive_up drive_up 0 dc 0 pulse(0 {vdd} 2n 50p 50p 250p 20n)
vdrive_upb drive_upb 0 dc {vdd} pulse({vdd} 0 2n 50p 50p 250p 20n)
vdrive_dn drive_dn 0 dc 0 pulse(0 {vdd} 2n 50p 50p 250p 20n)
vdrive_dnb drive_dnb 0 dc {vdd} pulse({vdd} 0 2n 50p 50p 250p 20n)
xbuf_up up drive_up vdd 0 sg13g2_buf_2
xbuf_upb upb drive_upb vdd 0 sg13g2_buf_2
xbuf_dn dn drive_dn vdd 0 sg13g2_buf_2
xbuf_dnb dnb drive_dnb vdd 0 sg13g2_buf_2
cw_up up 0 5f $ wire
cw_upb upb 0 5f $ wire
cw_dn dn 0 5f $ wire
cw_dnb dnb 0 5f $ wire

xpump up upb dn dnb m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd 0 charge_pump
vctrl vctrl 0 0.65

* second pump, disabled, for leakage
xtie_off_low idle_low vdd 0 sg13g2_tielo
xtie_off_high idle_high vdd 0 sg13g2_tiehi
xpump_off idle_low idle_high idle_low idle_high m2 m1 m0 idle_low idle_low v_mid vbn_ref vctrl_off vdd 0
+ charge_pump
vctrl_off vctrl_off 0 0.65

.options method=trap

.control
set num_threads=1

* held currents and leakage. figures are kept in variables, which survive the change of plot at
* every analysis.
op
let supply = v(vdd)
set supply = $&supply

alter vctrl dc = 0.45
alter vctrl_off dc = 0.45
alter vdrive_up dc = 0
alter vdrive_upb dc = $supply
alter vdrive_dn dc = $supply
alter vdrive_dnb dc = 0
op
let current = -1e6 * i(vctrl)
set dn_low = $&current
let current = 1e9 * i(vctrl_off)
set leak_low = $&current
alter vdrive_up dc = $supply
alter vdrive_upb dc = 0
alter vdrive_dn dc = 0
alter vdrive_dnb dc = $supply
op
let current = 1e6 * i(vctrl)
set up_low = $&current

alter vctrl dc = 0.65
alter vctrl_off dc = 0.65
alter vdrive_up dc = 0
alter vdrive_upb dc = $supply
alter vdrive_dn dc = $supply
alter vdrive_dnb dc = 0
op
let current = -1e6 * i(vctrl)
set dn_mid = $&current
let current = 1e9 * i(vctrl_off)
set leak_mid = $&current
alter vdrive_up dc = $supply
alter vdrive_upb dc = 0
alter vdrive_dn dc = 0
alter vdrive_dnb dc = $supply
op
let current = 1e6 * i(vctrl)
set up_mid = $&current

alter vctrl dc = 0.85
alter vctrl_off dc = 0.85
alter vdrive_up dc = 0
alter vdrive_upb dc = $supply
alter vdrive_dn dc = $supply
alter vdrive_dnb dc = 0
op
let current = -1e6 * i(vctrl)
set dn_high = $&current
let current = 1e9 * i(vctrl_off)
set leak_high = $&current
alter vdrive_up dc = $supply
alter vdrive_upb dc = 0
alter vdrive_dn dc = 0
alter vdrive_dnb dc = $supply
op
let current = 1e6 * i(vctrl)
set up_high = $&current

* charge into vctrl over the fourth cycle, and at 0.65 v over the third as well to show that it has
* settled. every run has its own figure name, so a meas that fails leaves its figure undefined
* instead of keeping an older value.
alter vdrive_up dc = 0
alter vdrive_upb dc = $supply
alter vdrive_dn dc = 0
alter vdrive_dnb dc = $supply
save i(vctrl)

alter vctrl dc = 0.65
tran 2p 81n
meas tran charge_mid_previous integ i(vctrl) from=41n to=61n
meas tran charge_mid integ i(vctrl) from=61n to=81n
set charge_mid_previous = $&charge_mid_previous
set charge_mid = $&charge_mid

alter vctrl dc = 0.45
tran 2p 81n
meas tran charge_low integ i(vctrl) from=61n to=81n
set charge_low = $&charge_low

alter vctrl dc = 0.85
tran 2p 81n
meas tran charge_high integ i(vctrl) from=61n to=81n
set charge_high = $&charge_high

setplot const
let up_window = vector(3)
let dn_window = vector(3)
let leak_window = vector(3)
let up_window[0] = $up_low
let up_window[1] = $up_mid
let up_window[2] = $up_high
let dn_window[0] = $dn_low
let dn_window[1] = $dn_mid
let dn_window[2] = $dn_high
let leak_window[0] = $leak_low
let leak_window[1] = $leak_mid
let leak_window[2] = $leak_high
let mismatch_pct = vecmax(200 * abs(up_window - dn_window) / (up_window + dn_window))
let leak_na = vecmax(abs(leak_window))
let net_charge_fc = 1e15 * $charge_mid
let net_charge_previous_fc = 1e15 * $charge_mid_previous
let net_charge_low_fc = 1e15 * $charge_low
let net_charge_high_fc = 1e15 * $charge_high
* 60 ua is 0.06 fc per ps
let offset_ps = net_charge_fc / 0.06

echo "net_charge_fc = $&net_charge_fc"
echo "net_charge_previous_fc = $&net_charge_previous_fc"
echo "net_charge_low_fc = $&net_charge_low_fc"
echo "net_charge_high_fc = $&net_charge_high_fc"
echo "offset_ps = $&offset_ps"
echo "up_ua_low = $up_low"
echo "up_ua = $up_mid"
echo "up_ua_high = $up_high"
echo "dn_ua_low = $dn_low"
echo "dn_ua = $dn_mid"
echo "dn_ua_high = $dn_high"
echo "mismatch_pct = $&mismatch_pct"
echo "leak_na = $&leak_na"
.endc

.end

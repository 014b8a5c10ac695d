# velring-clockgen

velring-clockgen is the clock generator of the SoC: an integer-N charge-pump PLL on IHP SG13G2
(sg13_lv devices, one 1.2 V ±5% supply, −40 to 125 °C). It multiplies a 50 MHz reference by
N = 8, 10, 12, 14 or 16 to give 400 to 800 MHz. The oscillator is a three-stage differential
multi-pass ring whose stages take their auxiliary inputs, crossed, from the stage two back. Each
stage has two tails in parallel: a band tail on a low-pass filtered copy of a 6-bit band DAC, and a
fine tail on a copy of a degenerated fine device on the control voltage. A balanced replica of two
stages with a one-stage op-amp sets the ring's crossing level. The DAC and pump units are mirrored from `i_ref`, the current that a PMOS diode's
source-gate voltage drives through an rppd resistor. A tri-state detector, a source-switched pump and a second-order
rppd/cap_cmim filter close the loop. Control logic in SystemVerilog finds the band at start-up,
closes the loop, reports lock and watches the reference.

```
ref_clk ──► PFD ──up/dn──► pump ──► filter ──vctrl──► ring ──► buffer ──► clk_out
             ▲                ▲                         ▲  ▲             │
             │ fb_clk         │ m[2:0], pump_en          │  │ band[5:0]   │
             └── ÷M (4..8) ◄──┴──── ÷2 (TSPC) ◄──────────┼──┼─────────────┘
                 │ fb_strobe, fb_early                   │  │
            bias (beta multiplier) ──► swing reference ──┘  replica bias

logic: fb_clk, fb_strobe, fb_early, up, dn in; band[5:0], m[2:0], pump_en, vctrl_hold out
```

## Blocks

Every analog block is a hand-written ngspice subcircuit in `spice/`, one block a file, with kit
MOS devices, rppd and rhigh resistors and cap_cmim capacitors. Junction areas are given on every
MOS. The VCO core is drawn (`layout/vco_core.py`), and every bench simulates its extraction, so its
schematic carries no wire loads. Every other net carries an estimated wire load of 0.1 fF per µm of
planned route, at least 5 fF.

| block | file | content |
|---|---|---|
| delay cell | `spice/vco_cell.sp` | NMOS main pair (160u), NMOS auxiliary pair, cross-coupled PMOS pair, 128u/0.52u PMOS loads on `vbp`, band tail (768u/2u) on `vbn` and fine tail (48u/0.26u) on `vbf` |
| band DAC | `spice/band_dac.sp` | base of 5 units and binary-weighted units from half a unit (bit 0) to 16 units (bit 5), 1u/1u NMOS on `vbn_ref`, switched by `band[5:0]` |
| VCO core | `spice/vco_core.sp` | the drawn cell: three delay cells; the DAC into a PMOS diode mirrored 3.5 times into the band diode, a 200 kΩ rhigh filter from the band diode to the band tails' gates `vbn`, bypassed while `hold` (`vctrl_hold`) is high; the fine device (rppd source resistor) on a short PMOS mirror into the fine diode `vbf`; a copy of the fine device on a fixed gate whose current is taken out of the band diode to cancel its Vgs drift; the replica bias, two whole cells with inputs and outputs tied and held at `v_low`, the op-amp driving `vbp` and reading the replica through its own port `sense`, 1.1 pF to `vdd` through 2 kΩ on `vbp` |
| op-amp | `spice/opamp.sp` | one-stage NMOS pair (32u/1u) with a PMOS mirror, 80 µA tail from `nbias`, used by the replica bias |
| swing reference | `spice/swing_ref.sp` | rhigh divider for `v_low` = 0.625·VDD with its 20 pF filter split 12.5 pF to `vdd` and 7.5 pF to `vss`, rppd divider of its own for `v_mid`, an amplifier of its own forcing a PMOS diode's Vsg across an rppd to make `i_ref`, 8 pF on `vbn_ref` |
| bias | `spice/bias.sp` | beta multiplier with start-up |
| output buffer | `spice/out_buffer.sp`, `spice/out_buffer_dummy.sp` | pseudo-NMOS differential-to-single-ended stage and two inverters, input-only dummy for the other stages |
| ÷2 | `spice/tspc_div2.sp` | TSPC toggle flip-flop |
| ÷M | `spice/prog_div.sp`, `spice/prog_div_flop.sp` | loadable 3-bit counter of transmission-gate flip-flops, M = 4 to 8, `fb_clk`, `fb_strobe` (the next ÷2 falling edge after `fb_clk`) and `fb_early` (the ÷2 falling edge before it, the terminal count taken on the falling edge) |
| detector | `spice/pfd.sp` | two resettable flip-flops, reset gate through an rhigh/cap_cmim delay, matched true and complement outputs |
| pump | `spice/charge_pump.sp` | cascoded units of 7.5 µA whose gates stay on `vbn_ref` through an rppd and cap_cmim filter at all times, one source switch and one rail clamp a side, `pump_en` and `m[2:0]` switching static enables in the sources of each group, `vctrl_hold` to `v_mid` |
| filter | `spice/loop_filter.sp` | rppd R of 9.9 kΩ in series with cap_cmim C1 of 42.8 pF, cap_cmim C2 of 2.65 pF across |
| analog top | `spice/clockgen_analog.sp` | all of the above, with `fb_early` brought out beside `fb_strobe` |
| logic | `rtl/*.sv` | sequencer, band search, lock and loss-of-lock, loss of reference, registers (top `velring_ctrl`) |

A disabled pump group leaves its sources floating, because its units then pinch off by themselves
and leak less into `vctrl` at 125 °C than with the sources held at a rail or at the gate bias.
Behavioural stand-ins with the same ports are kept in `spice/behavioural/` for development, and
`benches/behavioural_loop.sp` closes the loop on them.

## Drawn VCO core

The VCO core is the one drawn block. `layout/vco_core.py` draws it with gdstk on the kit's layers
(`make layout`), from one file for each block and one MOS routine with the kit's rule values in
`layout/devices.py`, and `make extract` extracts it with capacitance only. The five delay cells stand
in one row in one orientation, the two replica cells at its ends. The ring is wired above the row
on six metal4 tracks of equal length between two shields, each stage pin rising through the whole
channel, so every ring output carries the same wire. The band DAC's units form a common-centroid
array inside a ring of dummy units (the five base units are the one group off centre), the op-amp's pair is interdigitated with dummy fingers, every
block has its substrate and well rings, and the bias blocks, the zero resistor and the MIM
capacitor sit under the row. `doc/plots/vco_core_layout.png` is drawn from the built GDS by
`scripts/layout_plot.py` (`make layout-plot`).

| figure | value | source |
|---|---|---|
| size | 222.4 × 179.1 µm, 39,837 µm² (reported only) | layout, run O2 |
| DRC | no violation in the kit's KLayout deck | `signoff run signoff/vco_core.toml`, run O2 |
| wide-line space (M1.e, M1.f, Mn.e, Mn.f), slots inside one shape included | no slot below its rule | `make wide-space`, run O1 |
| LVS | 118 devices (parallel fingers merged) and 24 ports match | run O2 |
| wiring capacitance | 3002 fF in all, 84.4 to 84.9 fF on each ring output | extracted layout, run O2 |

Magic extracts every finger as a device of its own, with `pre_layout` = 0. The `merge_fingers` tool
(`src/netlist`, built by `make tools`) merges the fingers of each device in Magic's netlist into one
instance of one finger with `m` set to the number of fingers, and keeps Magic's `pre_layout` and all of its wiring capacitance. Every
bench simulates this netlist (`extracted` in both configurations). The kit's MOS model divides the
outer fringe capacitance by `ng`, so one device of `ng` fingers would lose capacitance that the
separate fingers carry, while `m` copies simulate exactly as the fingers. `make device-caps`
measures this on the delay cell's main pair drawn alone (160u/0.13u NMOS of 16 fingers, tt, gate and
drain at 0.6 V): Cgg and Cdd are 203.85 and 134.50 fF on Magic's fingers, the same on the merged
netlist, 199.97 and 97.19 fF on the schematic device, and 206.49 and 124.23 fF on one device of
`ng` = 16 with `pre_layout` = 1 (design notes, "Fingers of the extracted devices").

The `core` bench runs the extracted core and then its own schematic with the same loads and bias,
lowest band at 0.45 V and highest band at 0.85 V (`signoff sim signoff/vco_core.toml core --corner C
--samples 0`, extracted layout and schematic). The larger ratio is the row `core_ratio`, at most 1.

| corner | lowest band, extracted / schematic (MHz) | ratio | highest band, extracted / schematic (MHz) | ratio |
|---|---|---|---|---|
| tt | 215.36 / 272.43 | 0.791 | 1102.66 / 1320.56 | 0.835 |
| ss_hot | 202.78 / 258.04 | 0.786 | 989.78 / 1213.86 | 0.815 |
| ff_cold | 222.02 / 265.45 | 0.836 | 1200.70 / 1389.81 | 0.864 |

The schematic carries no wire loads inside the core, and its devices lack part of the drain
capacitance of the drawn fingers, so the extracted core runs 14 to 21% slower than its own
schematic (run F2; run O2 gave the same figures at every corner, after the metal1 slots beside wide
parts were closed).

## Codes

`m[2:0]` carries M − 4 in the logic, the divider, the pump, the model and every bench.

| m[2:0] | ÷M | N | output (MHz) | pump units | pump current (µA) |
|---|---|---|---|---|---|
| 000 | 4 | 8 | 400 | 4 | 30.0 |
| 001 | 5 | 10 | 500 | 5 | 37.5 |
| 010 | 6 | 12 | 600 | 6 | 45.0 |
| 011 | 7 | 14 | 700 | 7 | 52.5 |
| 100 | 8 | 16 | 800 | 8 | 60.0 |

Codes 101 to 111 are not used, and a register write of one of them leaves `n_code` unchanged.
The pump current is M units, so the loop gain Icp·Kvco/N does not change with N. The unit follows
`i_ref`, which is 30.5 µA at tt, 27.9 µA at ss_hot and 34.2 µA at ff_cold (schematic, development
run of the swing reference at commit 3166833).

## Logic

The control logic (`rtl/`, top `velring_ctrl`, described in `rtl/README.md`) runs on the 50 MHz
reference and on `fb_clk`, `fb_strobe` and `fb_early` from the divider. At start-up it finds the
band by a binary search with the pump off and `vctrl` parked at `v_mid`, counting feedback edges
over 256 reference cycles, keeps the nearer of bands B and B+1, and closes the loop. Lock is
declared on phase and on frequency together.

`clk_out` is valid only while `lock` is high. A loss of lock keeps the band and the pump, and the
loop pulls back to lock on the same band by itself. Calibration starts over only when the
feedback has gained or lost four cycles in all since lock was lost, which is how a band that the
fine range can no longer hold shows, or after a loss of reference that came before calibration
had finished, a new `n_code` or a `restart`.

| port | direction | width | function |
|---|---|---|---|
| `ref_clk_i` | in | 1 | 50 MHz reference, clocks the registers and the sequencer |
| `rst_ni` | in | 1 | asynchronous reset, active low |
| `psel_i`, `penable_i`, `pwrite_i` | in | 1 | register write on a rising `ref_clk_i` edge with all three high |
| `paddr_i` | in | 4 | register address |
| `pwdata_i` | in | 8 | write data |
| `prdata_o` | out | 8 | read data, combinational from `paddr_i` |
| `fb_clk_i` | in | 1 | feedback clock from the ÷M |
| `fb_strobe_i` | in | 1 | the ÷2 falling edge after each `fb_clk_i` edge |
| `fb_early_i` | in | 1 | the ÷2 falling edge before each `fb_clk_i` edge |
| `up_i`, `dn_i` | in | 1 | detector outputs, asynchronous pulses |
| `band_o` | out | 6 | oscillator band |
| `m_o` | out | 3 | divider and pump code, M − 4 |
| `pump_en_o` | out | 1 | pump enable |
| `vctrl_hold_o` | out | 1 | parks `vctrl` at `v_mid` |
| `lock_o` | out | 1 | loop locked |
| `ref_lost_o` | out | 1 | loss of reference |

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x0 | `CTRL` | 0 | `enable` | rw | 0 |
| | | 3:1 | `n_code` (M − 4) | rw | 100 (N = 16) |
| | | 4 | `band_force` | rw | 0 |
| | | 5 | `restart` | w, reads 0 | 0 |
| 0x1 | `BAND` | 5:0 | forced band on write, band in use on read | rw | 100000 |
| 0x2 | `STATUS` | 0 | `lock` | r | 0 |
| | | 1 | `cal_done` | r | 0 |
| | | 2 | `cal_fail` | r | 0 |
| | | 3 | `ref_lost` | r | 0 |
| | | 4 | `lock_lost`, sticky | r, write 1 to clear | 0 |

| state | outputs | leaves when |
|---|---|---|
| `RESET` | band 100000, pump off, `vctrl_hold` on | `enable` set |
| `SETTLE` | pump off, `vctrl_hold` on | 384 reference cycles (7.68 µs), which covers the park of `vctrl` on `v_mid` at ss_hot |
| `SEARCH` | pump off, `vctrl_hold` on, band under test | six steps from the MSB, each a 256-cycle count, then bands B and B+1 counted and the nearer kept |
| `CHECK` | as `SEARCH` | kept band within 13, 12, 11, 10 or 9 counts of 256 at N = 8 to 16, else `FAIL` |
| `ACQUIRE` | pump on, `vctrl_hold` off | lock, or after 2000 cycles (40 µs) the neighbouring band once, then `FAIL` |
| `LOCKED` | `lock` high | four bad strobes in a row or a count 2 or more from 256, then `TRACK` with `lock_lost` |
| `TRACK` | `lock` low, band kept, pump on | 64 good strobes in a row and a count within 1 of 256, then `LOCKED`; a slip sum of ±4 counts, then `SETTLE` |
| `HOLD` | pump off, band frozen, `ref_lost` high | 16 reference edges, then `ACQUIRE` (or `SETTLE` if calibration had not finished) |
| `FAIL` | pump off, `vctrl_hold` on, `cal_fail` high | `restart`, a new `n_code` or `enable` cleared |

Lock needs 64 good strobes in a row and a count within 1 of 256. A good strobe finds `up` and `dn`
low at `fb_strobe` and `up` low at `fb_early`, because by the strobe `up` has been reset after a
2 ns lead and after an 18 ns lead alike. In `ACQUIRE`, `LOCKED` and `HOLD` the loss of reference
is flagged after two empty strobes in a row, or after one that follows an interval whose last
reference edge came before `fb_early`. In `SETTLE`, `SEARCH` and `CHECK` six empty strobes are
needed, since the feedback can run at up to four times the reference there. A strobe that still
finds `dn` high stops the pump until the next reference or feedback edge, which holds DN after a
missing edge to the `fb_clk`-to-`fb_strobe` time (1.25 ns at N = 16, 2.5 ns at N = 8) in each
period until the flag, and still lets a feedback lead just under that time be corrected. A write that changes
`n_code` restarts the sequence at `SETTLE`, and the band and divider code change only four cycles
later, once the strobe domain holds the new loss-of-reference setting.

The `CHECK` limits are the worst half band step of the measured oscillator plus the 2.9% of fine
range that the drift row leaves, so that every band they accept stays lockable after the
specification's drift. The design notes give the reasoning and the figures.

## Loop model

`src/model` is an event-driven model of the loop closed around the Verilated control logic
(`rtl/*.sv`). Each block is a class named after it. Between edges the pump current is constant, so
the filter's two capacitor voltages follow their closed-form solution, and the output phase is
the integral of the band's tuning curve along that solution through the replica loop's
first-order lag. The divider counts output phase crossings to give `fb_early`, `fb_clk` and
`fb_strobe`, and the detector sets `up` on the reference edge and `dn` on the feedback edge and
clears both after the measured reset width. The logic is clocked at the reference, feedback, early
and strobe edges, and its outputs act on the analog side at once.

`model_bench` (bench `model`) first characterises the blocks at its corner on the schematic and
writes the parameter set to `model_parameters.txt` in its run folder. Every band is taken at 0.45
to 0.85 V in 0.1 V steps from its DC tail current, through a map of frequency against tail current
that six transient anchors fix. A transient of the band for 800 MHz checks the map and gives the
replica lag from a 10 mV step of `vctrl`. The pump is swept from 0.15 to 1.05 V at m = 000 and
100, the leakage is taken with `pump_en` low, the reset width from the detector loaded by the pump
and filter, R, C1 and C2 from the AC admittance of the filter, the park time constant from the
filter settling on `v_mid` through the hold switch, and the strobe delay and early lead from a
short run of the dividers at 800 MHz. The model then prints the figures below.

| figure | meaning |
|---|---|
| `phase_margin_deg` | smallest margin of the open loop (Icp/2π)·Z(s)·(2π·Kvco/s)/N, with half a reference period of sampling delay and the replica lag, over every band that can hold each N inside 0.45 to 0.85 V at its lowest and highest local gain |
| `lock_n8`, `lock_n16` | 1 when every cold start locks and holds lock for 20 µs with `vctrl` in the window, over the band table shifted by 0 to 0.9 of a band step |
| `lor_flag_periods` | latest `ref_lost` after the first missing reference edge, in reference periods, over stops 2 µs after lock and 1 µs into `ACQUIRE` at N = 8 and 16, with the oscillator 1% fast and slow and the alignment swept over a period |
| `lor_drift_pct` | largest output deviation from its frequency at the stop, from the first missing edge until 10 µs after the flag |
| `jitter_ps` | random jitter at N = 16, 10 kHz to 25 MHz, an estimate (tt only) |
| `jitter_ring_thermal_ps`, `jitter_ring_flicker_ps`, `jitter_tail_paths_ps`, `jitter_band_filter_ps`, `jitter_replica_cells_ps`, `jitter_replica_amplifier_ps`, `jitter_i_ref_ps`, `jitter_swing_divider_ps`, `jitter_buffers_ps`, `jitter_pump_ps`, `jitter_loop_filter_ps` | each source's share of `jitter_ps` in ps rms (tt only) |
| `dfdvbn_ghz_per_v`, `dfdvbp_ghz_per_v`, `dfdvbf_ghz_per_v` | frequency sensitivity to the band line `vbn`, the load line `vbp` and the fine line `vbf`, each with the other two held, the central difference of steps of 0.5 mV up and down. A line whose two one-sided values lie more than 0.15 GHz/V apart prints no figure, and neither do `jitter_ps` and the sources that reach the frequency through the lines (tt only) |
| `ring_thermal_dbc_hz` | free-running phase noise of the ring's own thermal noise at 1 MHz from 800 MHz, before the loop's shaping (tt only) |

The bench also prints the review's model cases (changes of N in lock, reference gaps in the band
search, an oscillator off target with `vctrl` pinned) and the disturbances in lock (jumps of the
oscillator by ±0.5, ±1 and ±3%, an oscillator 0.3 and 0.6% fast or slow beyond the end of the
control window with every band's tuning held flat outside it, a 1.5 ns phase kick, and feedback
leads of 0.9 to 1.2 ns at N = 16 and 2.0 to 2.4 ns at N = 8) as plain lines, each with the time
that `lock` stayed low, the band before and after, and the phase's largest excursion. `model_bench --parameters
FILE` reruns the model on a saved parameter set in seconds, and `model_bench --nominal` on the
architecture's typical figures.

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The ring's impulse sensitivity comes from 20 charge kicks of 1 fC into `o1p`
in one transient of the core at the band for 800 MHz. `.noise` of the core with the ring held at
eight points of its cycle gives the noise currents of the ring devices. The noise of `i_ref`, the
swing reference, the replica and the band and fine paths reaches the frequency through `vbn`,
`vbf` and `vbp`, whose sensitivities come from a transient that steps each by 5 mV with the other
two held. The pump
with both switches on, weighted by the reset width, and the filter resistor give noise currents
into `vctrl`. The model's open-loop gain shapes every source, and the sum is integrated from
10 kHz to 25 MHz. Divider, detector, reference and supply noise are not estimated. The estimate
also runs alone as `build/cmake/src/noise/noise_bench --nominal` or `--parameters FILE`, and
writes `phase_noise.csv`.

Each source's share of the jitter is a figure of its own, so a table of sources can be taken from
a CI run. The bias noise is grouped by instance path, and a device belongs to the first group whose
prefix it starts with. The replica's op-amp (`xcore.xamp`) is a source apart from the replica
cells, and the band line filter's resistor `xcore.xrf` is a source ahead of the rest of the
band and fine paths. A group that takes no device stops the estimate.

The extracted core is one flat `vco_core` whose devices are renumbered, with the
schematic's net names where LVS matched them (`x1_tail` for `x1/tail`). Before the noise is
grouped, each device is given back to its schematic block by its terminal nets, and its path is
renamed under that block (`xcore.x17` of the first stage becomes `xcore.x1.x17`, a band or fine
path device `xcore.core.x17`). The rules below are taken in order. A dummy, whose drain, gate and
source or both ends are on one net, is left out of them.

| block | devices |
|---|---|
| ring stage `x1`, `x2`, `x3` | a MOS with its drain or source on the stage's tail or outputs (`x1_tail`, `o1p`, `o1n` for `x1`) |
| `xamp` | a MOS with its drain or source on `xamp_common`, `xamp_mirror` or `vbp` |
| `xrf`, `xrz`, `xcc` | every rhigh, the rppd between `vbp` and `zero`, and the cap_cmim between `zero` and `vdd` |
| `xcell1` (both replica cells) | a MOS with its drain or source on `replica`, then of the rest a MOS with its gate on `v_low`, or on `vbn` or `vbf` with neither drain nor source on `vbn`, `vbf` or `band_diode` |
| core | every other device |

A ring stage without a band tail (gate `vbn`) or a fine tail (gate `vbf`) on its tail net stops
the run, as does a MOS between two stages. The `vco` bench's tail current is the sum of `ids` over
every finger of the first stage's two tails, and each tail's headroom is the least `vds − vdss`
over its fingers.

`make ring-noise` checks the ring thermal line in the time domain, outside CI. It takes the band,
control voltage, corner header and cells from the last `model` run at `CORNER`, repeats the
estimate's sensitivity, kick and `.noise` runs of the ring, and drives each of the six ring nodes
of one transient of the core with a seeded Gaussian current (`benches/noise_ring.sp`). Its density
is the white part of the node current fitted by the estimate, averaged over the cycle. The growth
of the clock's timing variance with delay, against a run without the currents, gives the
free-running phase noise at 1 MHz, which the bench prints beside the estimate's
`ring_thermal_dbc_hz`. Runs at 1 and 4 times the noise power must agree within 0.5 dB after scaling,
and the target fails when the transient and the estimate differ by more than 3 dB.

## Benches

The CPU budgets are those of the architecture, Budgets, for one thread.

| bench | kind | what it runs | figures | CPU budget a corner |
|---|---|---|---|---|
| `vco` | command, every corner and ten mismatch samples at tt | DC sweeps of every band code's tail current at five control voltages, six transient anchors (five in a sample), each from its own operating point, mapping tail current to frequency, a DC run of the tails' headroom at 0.85 V, the band for 800 MHz at five points after a kick of eight band codes up at 0.65 V with the band line filter bypassed, one transient at the band and control voltage for 800 MHz with the filter in place, a 10 mV step of `vctrl` recorded for 100 ns and a 60 mV supply step in 10 ns out and back with 60 ns after each, an AC run of the replica bias's swing loop opened at the amplifier input at the bands for 400 and 800 MHz and at bands 0 and 63, four supply and temperature drift runs | `low_mhz`, `high_mhz`, `overlap_pct`, `tail_margin_mv`, `kick_start_pct`, `lag_ns`, `supply_step_pct`, `replica_gain_db`, `replica_unity_mhz`, `replica_margin_deg`, `drift_margin_pct` | 4 min, 1.5 min a sample |
| `divider` | deck | a ring stage copy driven at the ring's phases into the buffer, ÷2 and ÷M, every code for one period at 880 MHz, then N = 16 and 8 at the top frequency | `miscounts`, `strobe_delay_ns`, `early_lead_ns_n8` to `_n16`, `top_miscounts` | 2 min |
| `pump` | command | held currents over the window, short oscillator runs for the band for 800 MHz, detector into pump charge, ripple spur with the filter, missing reference edge, `pump_en` and `m[2:0]` steps with the ring running | `spur_dbc`, currents, `mismatch_pct`, `net_charge_*_fc`, `reset_ps`, `skew_ps`, `vbn_ref_dip_mv`, `period_change_pct` | 2 min |
| `model` | command | block characterisation, then the loop model around the Verilated logic, and the jitter estimate at tt | see Loop model | 5 min |
| `loop` | command | short oscillator runs of the core for the preset band, then the whole analog top on transistors at N = 16 from a 2 ns phase step, again for 40 reference cycles from rest at the step run's settled `vctrl`, and the model's answer to the step | `locked`, `power_mw`, `phase_error_ps`, `settle_error_pct`, `peak_error_pct` | 20 min |
| `logic` | command, no corners | Icarus reset test, then 128 self-checking cases of the logic closed around the loop model | `reset_unknowns`, `failures` | 2 min |
| `flow` | command, no corners | the logic through the kit's stock OpenROAD flow (`flow/`), then the final layout's timing with its extracted parasitics at the slow and fast corners, one at a time | `route_violations`, `setup_slack_ns`, `hold_slack_ns` | 15 min |
| `core` | command in `signoff/vco_core.toml` | the extracted core, with the output buffer, its dummies and the bias from their schematics as the bench's fixtures, one transient at band 63 with `vctrl` at 0.85 V and one at band 0 at 0.45 V | `high_mhz`, `low_mhz` | 3 min |

The `codes` deck (`benches/codes.sp`) writes each `n_code` through the `CTRL` register with
the logic running in Icarus inside ngspice, and counts the ÷2 clock periods in each feedback
period and the pump units on the transistor ÷M and pump (`code_errors`, the project's row
`codes_joined`).

## Use

The machine needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the
`signoff` command, Verilator (model and logic bench), Icarus Verilog (reset test) and Yosys with
its slang front end (lint), and the kit's Python with the `klayout` module (`PYTHON_EXE`, default
`/opt/eda/bin/python3`). `scripts/setup.sh` installs cmake, g++, make and python3 from the
distribution where they are missing, installs gdstk 1.0.2 from PyPI into `build/python` for the
layout script, and checks ngspice, `signoff`, the kit and the `klayout` module.

```
scripts/setup.sh && make test    # build and the unit tests that CI runs
scripts/setup.sh && make signoff # the core's extraction and the sign-off of both configurations
make loop CORNER=ss_hot          # the transistor loop at one corner (tt by default)
make bench BENCH=pump CORNER=tt  # one bench at one corner, without mismatch samples
```

| target | what it does |
|---|---|
| `make tools` | configures and builds everything into `build/cmake`, on every core unless `JOBS` is given |
| `make test` | the unit and known-answer tests (ctest, on every core unless `JOBS` is given), among them the logic's lint and reset test |
| `make layout` | the core's GDS into `build/gds/vco_core.gds`, drawn by `layout/vco_core.py` |
| `make wide-space` | the kit's wide-line space rules M1.e, M1.f, Mn.e and Mn.f on the built GDS, with the slots between a wide part and the rest of the same shape, which can pass the kit's deck (`scripts/wide_space.py`, rule values from the kit's rule table); fails on any slot below its rule |
| `make extract` | the layout, then Magic's extraction through `signoff extract` and the same netlist with each device's fingers merged (`merge_fingers`, after `make tools`) into `build/extracted/vco_core_merged.spice` |
| `make device-caps` | the delay cell's main pair drawn alone by the core's `mos` routine (`layout/devices.py`), extracted and merged as the core is, and its gate and drain capacitance at tt as Magic's fingers, merged and in the schematic (`device_caps_bench`, after `make tools`), outside CI, into `build/device_caps` |
| `make layout-plot` | the layout's picture `doc/plots/vco_core_layout.png`, from the built GDS |
| `make loop` | `signoff sim` of the `loop` bench at `CORNER` |
| `make supply-step` | the `loop` bench with the logic joined in Icarus, at each corner of `SUPPLY_STEP_CORNERS` (tt, ss_hot and ff_cold by default) with each supply step of `SUPPLY_STEP_MV` (−60 and 60 by default) once lock has held, two runs at a time (`SUPPLY_STEP_JOBS`), printing the logic's states, the falls of `lock`, band changes, slipped cycles and the smallest margins of the strobe samples, outside CI, into `build/supply_step` |
| `make band-kick` | the `vco` bench at `CORNER` (tt by default) with `VCO_BAND_KICK=1`, which follows the kick of eight band codes through the 160 ns wait and the 5.12 µs count and prints `kick_end_pct`, leaving out the later runs, outside CI, into `build/band_kick` |
| `make crossings` | each block's shortest bench (`core`, `divider`, `codes`, `pump`, `vco`, `model`) once at each crossing of the specification's ranges (`benches/crossings.toml`: ss at 1.14 V and −40 °C, ff at 1.14 V and 125 °C, tt with res and cap at wcs, and at bcs), three runs at a time with `core` and `model` one at a time after them, each row's figure judged against its limit by `scripts/crossings.py`, outside CI, into `build/crossings`. A failed run or a missing figure fails the target, and a missed row is printed. Run CR1 spent 75 CPU minutes, 39 of them in the failed `ss_cold` runs of the `vco` and `model` benches (design notes, Crossings) |
| `make bench` | `signoff sim` of `BENCH` (default `vco`) at `CORNER` with `--samples 0` |
| `make ring-noise` | the transient cross-check of the ring thermal line at `CORNER` from the last `model` run there, outside CI, into `build/ring_noise` |
| `make lint` | Verilator `-Wall` and a Yosys synthesis that fails on a latch |
| `make reset` | the Icarus reset test alone |
| `make logic` | the `logic` bench |
| `make flow` | `signoff sim` of the `flow` bench into `build/dev/flow` (about 4 minutes, two threads) |
| `make signoff` | the extraction, then `signoff run` of both configurations |
| `make behavioural` | the loop closed on the behavioural blocks, a development aid |
| `make tables` | the gm/ID tables of both MOS types at every length used in `spice/` and the ring's delay table, at tt, ss_hot and ff_cold, into `build/tables`, outside CI (about 2 CPU minutes, `make -j2 tables` runs the two tools at once) |
| `make plots` | the plots of the sign-off run in `PLOT_RUN` (default `build/signoff/velring/spec`) into `doc/plots`: every corner's band table from the `model` bench, the phase noise by source from the `model` bench at tt, and the preset band's tuning, the lock transient and the model agreement from the `loop` bench at tt. matplotlib 3.11.2 is installed from PyPI into a virtual environment in `build/venv` on first use |
| `make clean` | removes `build` |

The ten mismatch samples of the `vco` bench run with `signoff sim signoff/velring.toml vco
--corner tt` (without `--samples 0`), all in parallel. Two `signoff sim` runs of the same bench
must not run at once, because each empties the bench's run folder.

## Sign-off

The project needs the `signoff` command, which judges the design against the specification's
limits. `signoff/velring.toml` includes the locked limits of the whole clock generator
(`signoff/velring.limits.toml`), adds the project's own rows below and five fault entries
(`logic_no_early_sample`, `logic_stop_until_reference`, `logic_no_slip_restart`,
`pump_dn_group_enable`, `divider_load_bit`). `signoff/vco_core.toml` signs off the drawn core alone
against `signoff/vco_core.limits.toml`, with DRC, LVS, the extraction and its `core` bench, and
holds the layout fault `layout_aux_uncrossed`. The fault patches are in `tests/faults/`. The
`flow` bench holds the specification's rows `logic_routing`, `logic_setup` and `logic_hold`. It
runs the logic through the kit's stock OpenROAD flow from a clean folder and reads the route
violations and the worst setup and hold slack of the slow and fast corners, with a 5% derate,
from the flow's own reports. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on
the items listed in `signoff/pending`, each with its reason.

| row | figure | limit |
|---|---|---|
| `vco_drift_margin` | `vco.drift_margin_pct` | at least 0% |
| `vco_supply_step` | `vco.supply_step_pct` | at most 1% |
| `replica_gain`, `replica_unity`, `replica_margin` | `vco.replica_gain_db`, `replica_unity_mhz`, `replica_margin_deg` | at least 35 dB, 45 MHz and 60° |
| `replica_lag` | `vco.lag_ns` | at most 3.5 ns |
| `tail_headroom` | `vco.tail_margin_mv` | at least 50 mV |
| `codes_joined` | `codes.code_errors` | 0 |

The kit's KLayout deck, which `signoff run` runs for DRC, checks the space beside wide metal lines
(M1.e, M1.f, Mn.e, Mn.f) with shielded edges, and a slot between a wide part and the rest of the
same shape can pass it: on the drawn core of d59e25d it passed 25 metal1 slots of 0.18 and 0.2 µm. `make wide-space`
(`scripts/wide_space.py`) checks these rules with no edge shielded, and stands in for that part of
the sign-off's DRC; its known-answer cases are in `tests/cases/layout`.

CI (`.ci/run`) builds everything from source, runs the unit tests, extracts the core, runs `make
wide-space`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Results

### Sign-off run

The recorded figures come from run N3, a whole `.ci/run` in a clean clone of commit
b1abfa8 on 2026-12-25 (8 cores, empty HOME, 18:06 to 18:40 UTC, 33.5 minutes), the first whole run
on the layout in which the metal1 slots beside wide parts are closed. It passed its 220 ctests and
`make wide-space`, and `signoff run signoff/vco_core.toml` ended SIGNOFF PASS.
`signoff run signoff/velring.toml` ended SIGNOFF OPEN: the fault checks passed (each of the five
faults turned its row from met to missed), there was no locked copy beside the clone to compare,
and every row below was met but `replica_gain` at ss_hot, which is the one row with a colon in
`signoff/pending`. Its `flow` bench gave 0 route violations, 0.3532 ns of setup slack and 0.1013 ns
of hold slack (the worst of the slow and fast corners, routed logic). Every bench simulates the
extracted core (fingers merged as `m` copies, see "Drawn VCO core") with every other block from
its schematic, which the sign-off command labels "on the schematic". Transistor figures use kit
devices with junction areas and estimated wire loads outside the core, and model figures use
parameters that the `model` bench characterised from the same netlists at the same corner. Runs N4
(8 cores, 33.7 minutes) and N5 (two cores under `taskset -c 0,1`, 63.6 minutes), whole `.ci/run`s
in clean clones of 861c624, where `make wide-space` also fails a layout with no metal, were green
and gave the same `values.csv` as each other and the same figures as the rows below.

Run F2 on 5a6d312, before the slots were closed, gave the same figures but for these: `vco_supply_step`
0.563% and `replica_lag` 1.863 ns at ff_cold, `static_phase_error` 16.64 and 1.87 ps at tt and
ff_cold, and `reference_loss_hold` 2.274% at tt.

| row | figure | tt | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| `vco_low` | `vco.low_mhz` | 215.42 | 202.83 | 222.04 | at most 400 MHz | extracted core |
| `vco_high` | `vco.high_mhz` | 1101.96 | 989.06 | 1200.13 | at least 800 MHz | extracted core |
| `vco_overlap` | `vco.overlap_pct` | 81.74 | 80.03 | 82.14 | at least 10% | extracted core |
| `vco_drift_margin` | `vco.drift_margin_pct` | 2.09 | 1.29 | 1.76 | at least 0% | extracted core |
| `vco_supply_step` | `vco.supply_step_pct` | 0.889 | 0.765 | 0.574 | at most 1% | extracted core |
| `replica_gain` | `vco.replica_gain_db` | 44.67 | 30.79 | 40.82 | at least 35 dB | extracted core |
| `replica_unity` | `vco.replica_unity_mhz` | 79.58 | 59.29 | 62.87 | at least 45 MHz | extracted core |
| `replica_margin` | `vco.replica_margin_deg` | 68.61 | 70.53 | 77.27 | at least 60° | extracted core |
| `replica_lag` | `vco.lag_ns` | 1.959 | 2.955 | 2.044 | at most 3.5 ns | extracted core |
| `tail_headroom` | `vco.tail_margin_mv` | 143.8 | 66.0 | 199.0 | at least 50 mV | extracted core |
| `divider_count` | `divider.miscounts` | 0 | 0 | 0 | 0 | extracted core |
| `reference_spur` | `pump.spur_dbc` | −57.65 | −58.77 | −57.86 | at most −32 dBc | extracted core |
| `codes_joined` | `codes.code_errors` | 0 | 0 | 0 | 0 | schematic, logic in Icarus |
| `lock_corners` | `loop.locked` | 1 | 1 | 1 | 1 | extracted core |
| `power` | `loop.power_mw` | 10.5131 |  |  | at most 14 mW at tt | extracted core |
| `static_phase_error` | `loop.phase_error_ps` | 16.65 | 2.02 | 2.02 | at most 150 ps | extracted core |
| `agreement_settling` | `loop.settle_error_pct` | 0 | 2.22 | 0 | at most 20% | model and extracted core |
| `agreement_peak` | `loop.peak_error_pct` | 4.39 | 3.84 | 2.88 | at most 20% | model and extracted core |
| `model_lock_n8` | `model.lock_n8` | 1 | 1 | 1 | 1 | model |
| `model_lock_n16` | `model.lock_n16` | 1 | 1 | 1 | 1 | model |
| `phase_margin` | `model.phase_margin_deg` | 55.87 | 55.58 | 54.74 | at least 50° | model |
| `jitter` | `model.jitter_ps` | 8.316 |  |  | at most 12 ps (stretch 10) | estimate, model |
| `reference_loss_flag` | `model.lor_flag_periods` | 1.27 | 1.232 | 1.253 | at most 2 | model |
| `reference_loss_hold` | `model.lor_drift_pct` | 2.269 | 1.621 | 2.844 | at most 5% | model |
| `logic_bench` | `logic.failures` | 0 |  |  | 0 | RTL around the model |
| `logic_reset` | `logic.reset_unknowns` | 0 |  |  | 0 | RTL in Icarus |
| `core_ratio` | `core.extracted_ratio` | 0.8350 | 0.8154 | 0.8639 | below 1 | extracted core and its schematic |
| `vco_*_mismatch` | ten samples at tt | `low_mhz` 208.38 to 225.75, `high_mhz` 1065.53 to 1120.81, `overlap_pct` 72.75 to 82.43 | | | as above | extracted core, mismatch |

The `codes` deck holds no core. The power at ss_hot and ff_cold is 9.8105 and 11.7529 mW. The
`loop` bench settled inside 200 ps at 0.799, 0.939 and 0.758 µs (tt, ss_hot, ff_cold).
`phase_error_ps` is read from a run at rest whose band line starts where the step run left it, and
its two halves are 22.91 and 10.39 ps at tt, −0.40 and −3.64 ps at ss_hot, 12.90 and −8.86 ps at
ff_cold. The `core` bench's band ends are in "Drawn VCO core".

| bench | tt | ss_hot | ff_cold | budget a corner |
|---|---|---|---|---|
| `loop` | 1297 s | 1232 s | 1318 s | 1200 s |
| `vco` | 273 s | 214 s | 273 s | 240 s |
| `model` | 276 s | 148 s | 169 s | 300 s |
| `core` | 73 s | 66 s | 69 s | 180 s |

The CPU figures are the benches' own counts of their simulations' CPU time in run N3, with the
8 cores shared by every bench at once. The `loop` bench at every corner and the `vco` bench at tt
and ff_cold are over their budgets there. The `loop` bench took 1221, 1179 and 1244 s and the
`vco` bench 245, 195 and 277 s in run F2, and 1197, 1196 and 1261 s and 274, 235 and 320 s in run
N1, and the `vco` bench at ff_cold took 230.9 s alone on the machine after run
F2 (run F6), so these figures move by 10% and more with the load on the machine (`cpu_budget` in
`signoff/pending`). The `core` bench runs its
four transients side by side and the `model` bench its independent runs three at a time (design
notes, "Run time of the whole sign-off"). The whole `.ci/run` took 2008 s (33.5 minutes) of wall
time, over the 30 minutes aimed at, of which the `spec` group of `signoff/velring.toml` took 1516 s
and its five faults 360 s. In run N4 on 8 cores the `loop` bench took 1303, 1296 and 1360 s and the `vco` bench 303, 219 and 293
s. On two cores (run N5) the whole `.ci/run` took 63.6 minutes, the `spec` group 3084 s and the
faults 457 s, and every bench stayed inside its budget: the `loop` bench 1185, 1165 and 1136 s, the
`vco` bench 220, 178 and 222 s, the `model` bench 227, 121 and 139 s and the `core` bench 53, 54
and 50 s. The `pump`, `divider`, `codes` and `logic` benches and the faults
print no CPU total of their own.

### Oscillator at 800 MHz (`vco` and `model` benches, run N3)

| figure | tt | ss_hot | ff_cold | aim |
|---|---|---|---|---|
| bands for 400 and 800 MHz | 9, 39 | 11, 46 | 7, 34 | |
| local gain of the band for 800 MHz, transient (MHz/V) | 151.8 to 168.3 | 121.6 to 134.4 | 187.6 to 199.9 | within 0.55 to 1.8 times the filter's 175 |
| supply step out and back, largest excursion within 60 ns (%) | −0.847, +0.889 | +0.765, −0.694 | −0.493, +0.574 | at most 1 |
| the same, at the end of the 60 ns (%) | −0.492, +0.446 | +0.108, −0.077 | +0.101, −0.210 | |
| replica loop at the bands for 400 and 800 MHz (dB, MHz, °) | 44.67, 79.58, 68.61; 45.18, 86.55, 70.43 | 42.14, 59.29, 70.53; 30.79, 62.84, 76.73 | 40.82, 62.87, 78.98; 43.65, 78.03, 77.27 | 35, 45, 60 |
| replica loop at band 63, search only (dB) | 38.03 | 25.89 | 44.45 | |
| replica lag (ns) | 1.959 | 2.955 | 2.044 | at most 3.5 |
| tails above saturation at 0.85 V, band and fine (mV) | 143.8, 163.3 | 66.0, 107.5 | 199.0, 204.3 | at least 50 |

At ss_hot the replica amplifier's output device leaves saturation on the band for 800 MHz, so
`replica_gain` misses there (design notes, "Replica gain and tail headroom at ss_hot").

### Random jitter at N = 16, 800 MHz (an estimate, run N3)

| source | ps rms | budget (ps) |
|---|---|---|
| ring devices, thermal | 3.465 | 6.3 |
| ring devices, flicker | 2.392 | 5.0 |
| band and fine paths | 3.418 | 3.1 |
| band line filter resistor | 2.201 | with the line above |
| `i_ref` | 3.971 | 1.0 |
| swing reference divider | 0.900 | 1.9 |
| replica cells | 3.761 | 6.0 |
| replica amplifier | 1.556 | 2.5 |
| pump | 1.193 | 1.3 with the filter |
| total `jitter_ps` | 8.316 | 12 (stretch 10) |

The sensitivities are central differences of 0.5 mV steps: −1317 MHz/V to `vbn` (−1257 up and
−1377 down), −5506 MHz/V to `vbp` (−5478 and −5534) and −271 MHz/V to `vbf` (−280 and −263), each
pair within the 150 MHz/V tolerance. The `i_ref` line rose from 0.45 ps (run Q) to 3.97 ps once the
swing reference fed a copy of `i_ref` into `v_low` (design notes, "Band line kick from a supply
step"), and stands over its budget line while the total holds. That this copy is the cause has
not been checked by a run. The band and fine paths stay over their line as before.

### Closed loop at N = 16, 800 MHz (`loop` bench, run N3)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| preset band, `vctrl` | 39, 0.6349 V | 45, 0.6426 V | 34, 0.6705 V | |
| local gain of the preset band over 0.45 to 0.85 V (MHz/V) | 158.7 to 169.8 | 128.6 to 135.9 | 192.3 to 199.4 | |
| first detector error (ns) | 1.899 | 1.873 | 1.917 | 2 ± 1 |
| settled inside 200 ps (µs) | 0.799 | 0.939 | 0.758 | |
| mean detector error over the last 20 cycles of the step run (ps) | −99.84 | −110.64 | −95.55 | |
| `phase_error_ps`, from rest (ps) | 16.65 | 2.02 | 2.02 | at most 150 (stretch) |
| `settle_error_pct`, `peak_error_pct` | 0.00, 4.39 | 2.22, 3.84 | 0.00, 2.88 | at most 20 |
| `power_mw` | 10.5131 | 9.8105 | 11.7529 | at most 14 at tt |
| CPU time, oscillator runs with the model's decks, and whole bench (s) | 81, 1297 | 82, 1232 | 90, 1318 | 1200 |

The loop filter is sized for 175 MHz/V (R = 11.9 kΩ, C1 = 35.6 pF, C2 = 2.18 pF), the geometric
middle of the gains used on this extraction. The model's answer to the same step uses the preset
band's five-point curve from the bench's own oscillator runs and the pump, detector and filter
from the model's characterisation decks at the same corner. Settling times are taken at reference
edges, so they resolve one reference period (20 ns), and 0.00% means the same sample.

### Pump and detector (`pump` bench, run N3)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| `mismatch_pct` over 0.45 to 0.85 V, M = 8 and 4 | 3.020 | 3.321 | 3.049 | at most 5 |
| `reset_ps`, `skew_ps` | 365.7, 8.5 | 429.7, 11.4 | 289.8, 6.4 | reset 250 to 500 |
| `spur_dbc` | −57.65 | −58.77 | −57.86 | at most −32 |

### Supply step in lock (`make supply-step`, run S2)

`make supply-step` joins the control logic in Icarus to the transistor loop on the extracted core,
brings it to `LOCKED` on the preset band, and steps the supply by 60 mV in 10 ns once lock has held,
then runs 1.9 µs further (design notes, "Supply step in lock"). A positive error is a feedback that
lags. The margins are the smallest times by which `up` stayed clear of `fb_early` and `dn` and `up`
of `fb_strobe`, so a negative margin is a bad strobe. Run S2 ran on cores 2 to 7 while run Q3 ran
on the other two, three runs at a time. It ran on the netlists of 9631934, before the layout
script was reworked, which moved the core's band ends by 0.05%, and was not made again.

| run | step error (ps) | vctrl excursion (mV) | slip | lock fell | lock at end | bad strobes | band changes | margins early_up / strobe_dn / strobe_up (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt −60 mV | 766.6 | 60.0 | 0 | 0 | 1 | 0 | 0 | 758 / 398 / 375 | 1794.6 |
| tt 60 mV | −373.2 | −46.8 | 0 | 0 | 1 | 0 | 0 | 1323 / 195 / 173 | 1840.6 |
| ss_hot −60 mV | 948.0 | 59.8 | 0 | 0 | 1 | 0 | 0 | 675 / 100 / 75 | 1609.1 |
| ss_hot 60 mV | −280.2 | −31.7 | 0 | 0 | 1 | 0 | 0 | 1450 / 125 / 100 | 1550.0 |
| ff_cold −60 mV | 546.6 | 56.4 | 0 | 0 | 1 | 0 | 0 | 905 / 612 / 594 | 1755.9 |
| ff_cold 60 mV | −652.6 | −71.4 | 0 | 0 | 1 | 0 | 0 | 962 / 76 / 59 | 1783.2 |

### Development runs

The tables above come from run N3, except the supply step in lock (run S2). The runs below were made while the quieter core was designed,
the core was drawn
and the static error was moved to a run from rest, each named by command, commit or working copy
and time (2026-12-22 and 23, UTC). Figures from them are given in the design notes, which also
keep the runs of the earlier designs.

| run | command | commit | time | source |
|---|---|---|---|---|
| X | whole `.ci/run` in a clean clone, empty HOME | d36c2f4 | 01:28 to 01:49 | schematic, model characterised from it, and the logic |
| W | whole `.ci/run` in a clean clone, empty HOME | 3d0f0a3 (the same netlists, the model's lag run still on the bypassed line) | 00:29 to 00:50 | schematic, model, logic |
| D1 to D7 | `noise_bench --parameters FILE` at tt on the parameter set of run U's `model` bench | working copies of the core between 2ee5662 and 98affda | 22:55 to 23:40 | schematic noise and sensitivities, model loop |
| M4 to M6 | `signoff sim signoff/velring.toml model --corner C` | working copies before 98affda, and 98affda | 23:25 to 00:00 | model, characterised |
| S | `LOOP_SUPPLY_STEP_MV=-60` (and `60` at tt) `signoff sim signoff/velring.toml loop --corner C`, the runs of `make supply-step`, one corner a worktree | 52312e2 | 00:14 to 00:50 | schematic |
| R | `make ring-noise` at tt on run M6 | f4108da, the netlists of 98affda | 00:03 to 00:20 | schematic noise, transient |
| B | `make band-kick` at tt | 2e9e8b6 | 00:59 to 01:20 | schematic |
| Y | `model_bench --parameters FILE` at each corner on the parameter sets of run X's `model` bench, and `logic_bench` | f58d5e5 (the logic with `TRACK`, the slip sum and the new pump stop) | 03:40 to 04:00 (2026-12-23) | model characterised from the schematic, and the logic |
| T0 | `signoff sim signoff/velring.toml loop --corner tt`, the bench before the run from rest | 1ec858e | 03:14 to 03:27 | schematic, and model for the agreement |
| E | the placement and the run from rest at 25 and 50 ps and with KLU, ngspice outside the bench on the decks that T0 wrote, its settled `vctrl` and its buffer delay | decks of 1ec858e | 03:29 to 04:08 | schematic |
| T1 | `signoff sim signoff/velring.toml loop --corner tt` | 130ae68 with the bench of 9c4601c and KLU | 04:13 to 04:33 | schematic, and model for the agreement |
| T2 | `signoff sim signoff/velring.toml loop --corner tt` | the content of 4fbc6f1 | 05:11 to 05:30 | schematic, and model for the agreement |
| T3 | `signoff sim signoff/velring.toml loop --corner tt,ss_hot,ff_cold -j 3` | 4fbc6f1 | 05:36 to 06:02 | schematic, and model for the agreement |
| T4 | `LOOP_SUPPLY_STEP_MV=-60 signoff sim signoff/velring.toml loop --corner tt`, as `make supply-step` runs it | 5cd6898 | 06:04 to 06:24 | schematic |
| P | `make supply-step` (tt, −60 and +60 mV, logic in Icarus) | f0f9439 | 05:06 to 06:00 | schematic, and the logic |
| T5 | `signoff sim signoff/velring.toml loop --corner tt,ss_hot,ff_cold -j 3` with `reltol=2e-3 abstol=1e-10` added to the loop deck's options | 823134d and that one line | 06:45 to 07:05 | schematic, and model for the agreement |
| Z | whole `.ci/run` in a clean clone, empty HOME | 823134d | 07:06 to 07:39 | schematic, model characterised from it, and the logic |
| A1 | `signoff sim signoff/vco_core.toml core --corner tt` on Magic's netlist as written, base of 6 units | 09099aa | 09:17 to 09:19 | extracted layout, finger by finger |
| A2 | `signoff sim signoff/vco_core.toml core --corner tt` on the merged netlist, base of 6 units | the content of d3addcc | 09:33 | extracted layout, fingers merged |
| A3 | an ngspice AC run of one 160u/0.13u NMOS at 0.6 V on gate and drain, as one device of 16 fingers and as 16 devices, with the sign-off header's tt models, a deck outside the project | | 09:34 | kit model |
| A4 | `signoff sim signoff/velring.toml pump --corner tt` on Magic's netlist as written, base of 6 units | 09099aa | 09:25 to 09:28 | extracted core, finger by finger |
| A5 | `signoff sim signoff/velring.toml pump --corner tt`, base of 6 units | d3addcc | 09:34 to 09:35 | extracted core, fingers merged |
| A6 | `signoff sim signoff/velring.toml vco --corner tt --samples 0`, base of 6 units | 3c8baa8 | 09:37 to 09:40 | extracted core |
| A7 | `signoff sim signoff/velring.toml model --corner tt`, base of 6 units | d895c6d | 09:42 to 09:46 | model characterised from the extracted core |
| A8 | `signoff sim signoff/velring.toml loop --corner tt`, base of 6 units | d895c6d | 09:42 to 09:59 | extracted core, and model for the agreement |
| A9 | whole `.ci/run` in a clean clone, empty HOME, with the DAC's base of 6 units | 75c196b | 09:59 to 10:26 | extracted core, model characterised from it, and the logic |
| A10 | `signoff sim signoff/velring.toml vco --corner ff_cold --samples 0`, base of 5 units | the content of 3f0b787 | 10:33 to 10:38 | extracted core |
| A11 | `signoff sim signoff/velring.toml model --corner ff_cold`, base of 5 units | the content of 3f0b787 | 10:33 to 10:37 | model characterised from the extracted core |
| A12 | `signoff sim signoff/velring.toml vco --corner ss_hot --samples 0`, base of 5 units | the content of 3f0b787 | 10:33 to 10:38 | extracted core |
| A13 | whole `.ci/run` in a clean clone, empty HOME, the replica loop swept at 50 points a decade | 02f1c47 | 10:40 to 11:06 | extracted core, model characterised from it, and the logic |
| A14 | `signoff sim signoff/velring.toml vco --corner tt --samples 0`, the sweep at 200 points a decade | the content of 1d18168 | 11:10 to 11:13 | extracted core |
| A15 | `signoff sim signoff/vco_core.toml core --corner tt,ss_hot,ff_cold --schematic -j 3` | 1d18168 | 12:16 | schematic of the core |
| Q | whole `.ci/run` in a clean clone, empty HOME | 1d18168 | 11:52 to 12:21 | extracted core, model characterised from it, and the logic |
| V1 to V3 | `signoff sim signoff/velring.toml vco --corner ss_hot --samples 0` with `v_low` at 0.64 and 0.65 of the supply, and at tt and ff_cold with 0.65, in copies of the tree | 8a6a393 and those lines | 17:25 to 17:55 | extracted core, `ng` merge with `pre_layout=1` |
| L1, L2 | `signoff sim signoff/velring.toml loop --corner ss_hot --samples 0` with the filter for 175 MHz/V, `v_low` at 0.65 and at 0.625 of the supply, in copies of the tree | 8a6a393 and those lines | 17:45 to 18:25 | extracted core, `ng` merge with `pre_layout=1` |
| Q1 | whole `.ci/run` in a clean clone, empty HOME, which failed on one mismatch sample's count window | 1cac1a3 | 19:17 to 19:53 | extracted core, model characterised from it, and the logic |
| Q2 | whole `.ci/run` in a clean clone, empty HOME, 8 cores | 9631934 | 20:10 to 20:44 | extracted core, model characterised from it, and the logic |
| Q3 | whole `.ci/run` in a clean clone, empty HOME, `taskset -c 0,1`, stopped during the faults | 9631934 | 20:47 to 21:54 | as Q2 |
| S2 | `make supply-step SUPPLY_STEP_JOBS=3` on cores 2 to 7 while run Q3 ran | the netlists of 9631934 | 20:47 to 21:50 | extracted core, and the logic |
| F4 | `signoff sim signoff/velring.toml model --corner tt` with the independent runs side by side, equal to run Q2's line by line | 207caa1 | 22:44 to 22:47 | model characterised from the extracted core |
| F5 | `signoff sim signoff/velring.toml loop --corner tt` with the oscillator runs side by side and the model's decks beside the transistor runs, the same figures as run Q2 | the content of 207caa1 and the `JOBS` line | 22:48 to 23:07 | extracted core, and model for the agreement |
| F3 | `make -j2 tables` | 51a8165 | 23:17 to 23:18 | kit devices and the cells' schematics |
| F1 | whole `.ci/run` in a clean clone, empty HOME, 8 cores, with the `vco` bench's anchors side by side | 51a8165 | 23:19 to 23:50 | extracted core, model characterised from it, and the logic |
| F2 | whole `.ci/run` in a clean clone, empty HOME, 8 cores | 5a6d312 | 23:55 to 00:26 (2026-12-24) | extracted core, model characterised from it, and the logic |
| F6 | `signoff sim signoff/velring.toml vco --corner ff_cold --samples 0`, alone on the machine | 5a6d312 | 00:31 to 00:35 | extracted core |
| F8 | `signoff sim signoff/velring.toml vco --corner tt --samples 0`, with the duty cycle, while three other worktrees ran | 8b6b0bb | 01:29 to 01:33 | extracted core |
| F7 | whole `.ci/run` in a clean clone, empty HOME, 8 cores, with the `flow` bench and the duty cycle | e6465d5 | 02:08 to 02:39 (2026-12-24) | extracted core, model characterised from it, the logic, and the routed logic |
| N1 | whole `.ci/run` in a clean clone, empty HOME, 8 cores | 3901b5a | 15:35 to 16:07 (2026-12-24) | extracted core, model characterised from it, the logic, and the routed logic |
| N3 | whole `.ci/run` in a clean clone, empty HOME, 8 cores, with `make wide-space` | b1abfa8 | 18:06 to 18:40 (2026-12-25) | extracted core with the metal1 slots closed, model characterised from it, the logic, and the routed logic |
| N4 | whole `.ci/run` in a clean clone, empty HOME, 8 cores | 861c624 | 18:53 to 19:27 (2026-12-25) | as run N3 |
| N5 | whole `.ci/run` in a clean clone, empty HOME, two cores (`taskset -c 0,1`) | 861c624 | 19:34 to 20:38 (2026-12-25) | as run N3 |
| O1 | `make wide-space` | a06a1b6 | 17:59 (2026-12-25) | layout |
| O2 | `make extract`, then `signoff run signoff/vco_core.toml` | a06a1b6 | 17:59 to 18:00 (2026-12-25) | layout, extracted core and its schematic |
| G0 | `sh flow/run.sh build/flow`, then `flow/timing.tcl` at each corner, and at slow once without the derate | working copy before 71792fe, the SDC with clock groups only | 01:19 to 01:25 (2026-12-24) | routed logic with OpenRCX parasitics |
| G1 | `signoff sim signoff/velring.toml flow --out build/dev/flow_g1` | b372ccc | 01:38 to 01:43 (2026-12-24) | routed logic with OpenRCX parasitics |
| G2 | `make flow` | bca0d9f | 01:46 to 01:50 (2026-12-24) | routed logic with OpenRCX parasitics |

### Plots

![bands](doc/plots/bands.png)
![lock](doc/plots/lock_tt.png) ![agreement](doc/plots/agreement_tt.png)
![phase noise](doc/plots/phase_noise_tt.png) ![tuning](doc/plots/tuning_tt.png)
![layout](doc/plots/vco_core_layout.png)

The plots are generated files. `make plots PLOT_RUN=<run N3's spec folder>` drew the first five
from run N3, and `make layout-plot` drew the layout from the layout scripts of a06a1b6. Each PNG names its script in its `Software`
text field.

| plot | content | script | run |
|---|---|---|---|
| `doc/plots/bands.png` | the 64 bands over 0.45 to 0.85 V at tt, ss_hot and ff_cold, the band tables of the `model` bench (extracted core's tail currents through the transient anchors) | `scripts/band_plot.py` | N3 |
| `doc/plots/tuning_tt.png` | tuning curve of the preset band from the `loop` bench's oscillator runs at tt, extracted core | `scripts/plots.py` | N3 |
| `doc/plots/lock_tt.png` | lock transient at tt, extracted core | `scripts/plots.py` | N3 |
| `doc/plots/agreement_tt.png` | detector error of the transistors and the model after the same step, tt | `scripts/plots.py` | N3 |
| `doc/plots/phase_noise_tt.png` | phase noise by source at tt, an estimate (extracted core's noise, model loop) | `scripts/noise_plot.py` | N3 |
| `doc/plots/vco_core_layout.png` | the drawn core, from the GDS that `make layout` builds from the layout scripts of a06a1b6 | `scripts/layout_plot.py` | layout |

### Open items

The rows and parts that are not met or not built stand in `signoff/pending`, each with its
reason. `replica_gain` misses at ss_hot on the drawn core (30.79 dB against 35), and meeting it
together with the tail headroom needs a redrawn replica amplifier. The `loop` bench ran over its
CPU budget at every corner in run N3, and the `vco` bench at tt and ff_cold. At the slow and cold crossing (ss, 1.14 V, −40 °C) the ring stops at its
low bands and four benches fail, and at the fast and hot crossing at low supply the `vco` bench
misses four rows (run CR1, design notes, "Crossings"); none of these is mended. The `vco` bench
prints the output duty cycle (`duty_pct`, 49.29, 48.12 and 50.00% at tt, ss_hot and ff_cold in run
N3), which is no row.

## Documents

- `doc/datasheet.rst`: the IP's ports, registers, start-up sequence, operating conditions and
  electrical characteristics from run N3, with the plots.
- `doc/design_review.rst`: the findings of the design review of the plan, their fixes and the
  tests and runs that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix, and the filter
  calculation.
- `rtl/README.md`: the control logic's ports, registers, sequence, chosen numbers and clock
  domains.

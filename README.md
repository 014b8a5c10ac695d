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
MOS, and every net carries an estimated wire load of 0.1 fF per µm of planned route, at least 5 fF.

| block | file | content |
|---|---|---|
| delay cell | `spice/vco_cell.sp` | NMOS main pair (160u), NMOS auxiliary pair, cross-coupled PMOS pair, 128u/0.52u PMOS loads on `vbp`, band tail (768u/2u) on `vbn` and fine tail (48u/0.26u) on `vbf` |
| band DAC | `spice/band_dac.sp` | base of 6 units and binary-weighted units from half a unit (bit 0) to 16 units (bit 5), 1u/1u NMOS on `vbn_ref`, switched by `band[5:0]` |
| ring | `spice/vco_ring.sp` | three cells; the DAC into a PMOS diode mirrored 3.5 times into the band diode, a 200 kΩ rhigh filter from the band diode to the band tails' gates `vbn`, bypassed while `hold` (`vctrl_hold`) is high; the fine device (rppd source resistor) on a short PMOS mirror into the fine diode `vbf`; a copy of the fine device on a fixed gate whose current is taken out of the band diode to cancel its Vgs drift |
| replica bias | `spice/replica_bias.sp` | two whole cells with inputs and outputs tied and held at `v_low`, op-amp driving `vbp` and reading the replica through its own port `sense`, 1.1 pF to `vdd` through 2 kΩ on `vbp` |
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
| `LOCKED` | `lock` high | four bad strobes in a row or a count 2 or more from 256, then `SETTLE` with `lock_lost` |
| `HOLD` | pump off, band frozen, `ref_lost` high | 16 reference edges, then `ACQUIRE` (or `SETTLE` if calibration had not finished) |
| `FAIL` | pump off, `vctrl_hold` on, `cal_fail` high | `restart`, a new `n_code` or `enable` cleared |

Lock needs 64 good strobes in a row and a count within 1 of 256. A good strobe finds `up` and `dn`
low at `fb_strobe` and `up` low at `fb_early`, because by the strobe `up` has been reset after a
2 ns lead and after an 18 ns lead alike. In `ACQUIRE`, `LOCKED` and `HOLD` the loss of reference
is flagged after two empty strobes in a row, or after one that follows an interval whose last
reference edge came before `fb_early`. In `SETTLE`, `SEARCH` and `CHECK` six empty strobes are
needed, since the feedback can run at up to four times the reference there. A strobe that still
finds `dn` high stops the pump until the next reference edge, which holds DN after a missing edge
to the `fb_clk`-to-`fb_strobe` time (1.25 ns at N = 16, 2.5 ns at N = 8). A write that changes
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
| `dfdvbn_ghz_per_v`, `dfdvbp_ghz_per_v`, `dfdvbf_ghz_per_v` | frequency sensitivity to the band line `vbn`, the load line `vbp` and the fine line `vbf`, each with the other two held (tt only) |
| `ring_thermal_dbc_hz` | free-running phase noise of the ring's own thermal noise at 1 MHz from 800 MHz, before the loop's shaping (tt only) |

The bench also prints the review's model cases (changes of N in lock, reference gaps in the band
search, an oscillator off target with `vctrl` pinned) as plain lines. `model_bench --parameters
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
prefix it starts with. The replica's op-amp (`xreplica.xamp`) is a source apart from the replica
cells, and the band line filter's resistor `xrf` in the ring is a source ahead of the rest of the
band and fine paths. A group that takes no device stops the estimate.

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
| `loop` | command | short oscillator runs of the core for the preset band, then the whole analog top on transistors at N = 16 from a 2 ns phase step, and the model's answer to the same step | `locked`, `power_mw`, `phase_error_ps`, `settle_error_pct`, `peak_error_pct` | 20 min |
| `logic` | command, no corners | Icarus reset test, then 103 self-checking cases of the logic closed around the loop model | `reset_unknowns`, `failures` | 2 min |

The `codes` deck (`benches/codes.sp`) writes each `n_code` through the `CTRL` register with
the logic running in Icarus inside ngspice, and counts the ÷2 clock periods in each feedback
period and the pump units on the transistor ÷M and pump (`code_errors`, the project's row
`codes_joined`).

## Use

The machine needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the
`signoff` command, Verilator (model and logic bench), Icarus Verilog (reset test) and Yosys with
its slang front end (lint). `scripts/setup.sh` installs cmake, g++, make and python3 from the
distribution where they are missing and checks ngspice, `signoff` and the kit.

```
scripts/setup.sh && make test    # build and the unit tests that CI runs
make loop CORNER=ss_hot          # the transistor loop at one corner (tt by default)
make bench BENCH=pump CORNER=tt  # one bench at one corner, without mismatch samples
```

| target | what it does |
|---|---|
| `make tools` | configures and builds everything into `build/cmake` |
| `make test` | the unit and known-answer tests (ctest), among them the logic's lint and reset test |
| `make loop` | `signoff sim` of the `loop` bench at `CORNER` |
| `make supply-step` | the `loop` bench at tt, ss_hot and ff_cold with a supply step of `SUPPLY_STEP_MV` (−60 by default) once lock has held, outside CI, into `build/supply_step` |
| `make band-kick` | the `vco` bench at `CORNER` (tt by default) with `VCO_BAND_KICK=1`, which follows the kick of eight band codes through the 160 ns wait and the 5.12 µs count and prints `kick_end_pct`, leaving out the later runs, outside CI, into `build/band_kick` |
| `make bench` | `signoff sim` of `BENCH` (default `vco`) at `CORNER` with `--samples 0` |
| `make ring-noise` | the transient cross-check of the ring thermal line at `CORNER` from the last `model` run there, outside CI, into `build/ring_noise` |
| `make lint` | Verilator `-Wall` and a Yosys synthesis that fails on a latch |
| `make reset` | the Icarus reset test alone |
| `make logic` | the `logic` bench |
| `make signoff` | `signoff run` of the whole configuration |
| `make behavioural` | the loop closed on the behavioural blocks, a development aid |
| `make tables` | the gm/ID and delay tables into `build/tables` |
| `make plots` | the tuning curve, lock transient and model agreement of the last tt loop run into `doc/plots` (needs matplotlib, for example from PyPI in a virtual environment) |
| `make clean` | removes `build` |

The ten mismatch samples of the `vco` bench run with `signoff sim signoff/velring.toml vco
--corner tt` (without `--samples 0`), all in parallel. Two `signoff sim` runs of the same bench
must not run at once, because each empties the bench's run folder. The phase noise plot is drawn
by `python3 scripts/noise_plot.py <run folder>/phase_noise.csv doc/plots/phase_noise_tt.png`.

## Sign-off

The project needs the `signoff` command, which judges the design against the specification's
limits in `signoff/velring.limits.toml` (a copy of the locked limits, included by
`signoff/velring.toml`). `signoff/velring.toml` adds the project's own rows below, and three fault entries
(`logic_no_early_sample`, `pump_dn_group_enable`, `divider_load_bit`, patches in `tests/faults/`). Only a run whose last line is SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has failed only on the items listed in
`signoff/pending`, each with its reason.

| row | figure | limit |
|---|---|---|
| `vco_drift_margin` | `vco.drift_margin_pct` | at least 0% |
| `vco_supply_step` | `vco.supply_step_pct` | at most 1% |
| `replica_gain`, `replica_unity`, `replica_margin` | `vco.replica_gain_db`, `replica_unity_mhz`, `replica_margin_deg` | at least 35 dB, 45 MHz and 60° |
| `replica_lag` | `vco.lag_ns` | at most 3.5 ns |
| `tail_headroom` | `vco.tail_margin_mv` | at least 50 mV |
| `codes_joined` | `codes.code_errors` | 0 |

CI (`.ci/run`) builds everything from source, runs the unit tests, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Results

### Sign-off run

The recorded figures come from one whole `.ci/run` in a clean clone of commit 225fcc9 on
2026-12-22 (run U), on a machine with 8 cores, with an empty HOME. It ended SIGNOFF OPEN with 117
ctests passing. Its `signoff run signoff/velring.toml` passed the lock and fault checks (each of
the three faults turned its row from met to missed) and met every row below but the jitter
estimate, the drift margin at ff_cold and the flow's three rows, which have no bench yet. These are
exactly the five rows in `signoff/pending`. Nothing is extracted. Schematic figures use kit devices
with junction areas and estimated wire loads, and model figures use parameters that the `model`
bench characterised from the schematic at the same corner.

| row | figure | tt | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| `vco_low` | `vco.low_mhz` | 271.10 | 258.27 | 230.73 | at most 400 MHz | schematic |
| `vco_high` | `vco.high_mhz` | 1286.74 | 1187.59 | 1350.14 | at least 800 MHz | schematic |
| `vco_overlap` | `vco.overlap_pct` | 73.74 | 71.48 | 73.52 | at least 10% | schematic |
| `vco_*_mismatch` | ten samples at tt | `low_mhz` 266.22 to 285.29, `high_mhz` 1262.51 to 1322.43, `overlap_pct` 58.44 to 72.33 | | | as above | schematic, mismatch |
| `vco_drift_margin` | `vco.drift_margin_pct` | 2.69 | 1.51 | −0.61 (missed) | at least 0% | schematic |
| `divider_count` | `divider.miscounts` | 0 | 0 | 0 | 0 | schematic |
| `reference_spur` | `pump.spur_dbc` | −57.62 | −57.26 | −59.00 | at most −32 dBc | schematic |
| `codes_joined` | `codes.code_errors` | 0 | 0 | 0 | 0 | schematic, logic in Icarus |
| `lock_typical`, `lock_corners` | `loop.locked` | 1 | 1 | 1 | 1 | schematic |
| `power` | `loop.power_mw` | 4.259 | | | at most 14 mW at tt | schematic |
| `static_phase_error` (stretch) | `loop.phase_error_ps` | 105.3 | 132.2 | 67.2 | at most 150 ps | schematic |
| `agreement_settling` | `loop.settle_error_pct` | 0.00 | 2.22 | 0.00 | at most 20% | model and schematic |
| `agreement_peak` | `loop.peak_error_pct` | 0.02 | 1.42 | 0.09 | at most 20% | model and schematic |
| `model_lock_n8`, `model_lock_n16` | `model.lock_n8`, `lock_n16` | 1, 1 | 1, 1 | 1, 1 | 1 | model |
| `phase_margin` | `model.phase_margin_deg` | 52.98 | 52.46 | 52.10 | at least 50° | model |
| `jitter` | `model.jitter_ps` | 35.45 (missed) | | | at most 12 ps (stretch 10) | estimate, model |
| `reference_loss_flag` | `model.lor_flag_periods` | 1.241 | 1.256 | 1.255 | at most 2 | model |
| `reference_loss_hold` | `model.lor_drift_pct` | 1.857 | 1.401 | 2.823 | at most 5% | model |
| `logic_bench`, `logic_reset` | `logic.failures`, `reset_unknowns` | 0, 0 | | | 0, 0 | RTL around the model |

In run U the `loop` bench settled inside 200 ps at 0.836, 0.978 and 0.776 µs (tt, ss_hot,
ff_cold). The power at ss_hot and ff_cold is 3.799 and 5.057 mW. The `loop` figures at the other
two corners and the model's are printed by the benches and held to the same rows.

| bench | tt | ss_hot | ff_cold | budget a corner |
|---|---|---|---|---|
| `loop` | 927 s | 982 s | 975 s | 1200 s |
| `vco` | 175 s | 180 s | 204 s | 240 s |
| `vco`, each mismatch sample at tt | 55 to 83 s | | | 90 s |
| `model` | 253 s (with the jitter estimate) | 153 s | 173 s | 300 s |
| `pump` | 67 s | 70 s | 70 s | 120 s |

The CPU figures are the benches' own counts of their simulations' CPU time in run U, with the
8 cores shared by every bench at once, and every one is inside its budget. They add up to 4895 s
(82 minutes). The whole `.ci/run` took 1479 s (24.7 minutes) of wall time, the `spec` group
1163 s and the three faults 250 s. The `divider`, `codes` and `logic` benches and the faults print
no CPU count of their own. The same counts were 1.4 to 1.8 times higher in run S of 5ba4243 on a
more heavily loaded machine (`loop` 1649 to 1737 s, `vco` 257 to 329 s, wall time 43.7 minutes),
so they depend on the machine's load as much as on the benches. One `.ci/run` of the same commit
225fcc9 on a clean clone, limited to two cores (`taskset -c 0,1`) and with an empty HOME, took
2483 s (41.4 minutes) of wall time, inside the 110 minutes the plan allows, and ended SIGNOFF OPEN
with the same five rows failing (19:09 to 19:50). A two-core run of e4dbb2b had taken 83.5 minutes.

### Development runs

The tables below come from single-bench runs made while the blocks were designed, each named by
command, commit and date (all on 2026-12-22, UTC). They give figures that the sign-off run does
not print, and some of them ran on netlists that changed afterwards, as the runs table says.

| run | command | commit | time | source |
|---|---|---|---|---|
| U | whole `.ci/run` in a clean clone, empty HOME | 225fcc9 | 18:38 to 19:03 | schematic, model characterised from it, and the logic |
| S | whole `.ci/run` in a clean clone | 5ba4243 | 08:19 to 09:03 | schematic, model characterised from it, and the logic |
| V | `signoff sim signoff/velring.toml vco --corner C --samples 0` | bench of 1d3f5d0, `spice/` of 3166833 | 06:50 to 07:07 | schematic |
| VS | the same at tt, one mismatch sample at a time (`SIGNOFF_SEED` 1 to 10) | the same | same session | schematic, mismatch |
| P | `signoff sim signoff/velring.toml pump --corner C` | 48e18d1 (tt), c173b5a (ss_hot), b5af9f5 (ff_cold), pump as 0e3af01, filter as 03995a7, `swing_ref.sp` between 004fabb and 3166833 | 06:52 to 06:57 | schematic |
| D | `signoff sim signoff/velring.toml divider --corner C` | deck of e739383 | 06:22 to 06:25 | schematic |
| M1 | `signoff sim signoff/velring.toml model --corner tt,ss_hot,ff_cold -j 2` in a clean clone | 3d1e98c (filter before its resize) | 06:35 to 06:50 | model, characterised |
| M2 | `signoff sim signoff/velring.toml model --corner C` in an export | b5af9f5 (resized filter, `swing_ref.sp` before 3166833) | 06:55 to 07:23 | model, characterised |
| G | `signoff sim signoff/velring.toml logic --corner tt` | RTL and bench of 2a2e5be, again in an export of 086ae36, and at 4ec9bb1 for the 384-cycle `SETTLE` and its six park cases | 06:34 to 06:39 | RTL, model with the architecture's typical parameters |
| J | `noise_bench --parameters FILE` at tt in an export, loop parameters typed in from a tt characterisation | 6032eed | 07:23 to 07:27 | schematic noise and sensitivities, model loop |
| C | `signoff sim <copy of the configuration with a codes entry> codes --corner C` | f067b5d | by 07:35 | schematic, logic in Icarus |
| K | `characterise()` alone at each corner, called outside the bench with the corner headers of the tables | b08ae0b with the blocks of 3a7b640 | 07:28 to 07:37 | schematic |
| L1 | `benches/loop.sp` filled by the `loop` bench's code with the corner's header lines as `signoff sim` writes them, run outside `signoff` | 733bbdd (tt, ff_cold, the present netlists), 03995a7 (ss_hot) | 07:19 to 07:57 | schematic, and model for the agreement |
| L0 | whole `.ci/run` in a clean clone | 89d146f | before the redesign | schematic, first-cut oscillator, pump and filter |
| J1, J2, J3 | `noise_bench --parameters FILE` at tt, the parameters from a tt `model` run of e94a95a, with the core netlists of e94a95a (J1), with the quieter references (J2) and with the four-cell replica as well (J3, the netlists of this design) | e94a95a and its working copies | 16:45 to 17:01 on 2026-12-22 | schematic noise and sensitivities, model loop |
| P2 | `signoff sim signoff/velring.toml pump --corner C`, and `loop --corner ss_hot` once | 9728a99 to b6f109c on the references of e94a95a | 17:00 to 17:45 | schematic |
| V2, M3, L2 | `signoff sim signoff/velring.toml vco --corner C --samples 0`, then `model` and `loop` at every corner, on the J3 netlists | working copy of e94a95a with the J3 core | 16:53 to 17:22 | schematic, and model characterised from it |

### Oscillator (`vco` bench, run V)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| `low_mhz` (band 0 at 0.45 V) | 273.95 | 260.96 | 233.22 | at most 400 (row `vco_low`) |
| `high_mhz` (band 63 at 0.85 V) | 1296.8 | 1203.5 | 1361.1 | at least 800 (row `vco_high`) |
| `overlap_pct` (worst pair) | 73.5 | 71.1 | 73.3 | at least 10 (row `vco_overlap`) |
| band step at 0.65 V, mean (MHz) | 15.2 | 14.1 | 16.8 | about 17 |
| band and `vctrl` for 800 MHz | 29, 0.661 V | 33, 0.656 V | 27, 0.694 V | |
| local gain, bands 0, 16, 32, 48, 63 and the 800 MHz band, from the map (MHz/V) | 124 to 186 | 108 to 159 | 140 to 217 | |
| 800 MHz band at five transient points (MHz/V) | 141.9 to 151.4 | 106.5 to 161.0 | 163.9 to 165.0 | |
| `tau_ns` (first-order lag after a 10 mV step at 0.65 V) | 13.8 | 17.2 | 8.6 | 3.5 (a 45 MHz replica loop) |
| pushing at the 800 MHz band (%/%) | −0.103 | −0.105 | 0.160 | |
| temperature coefficient there (%/°C) | 0.0053 | −0.0383 | 0.0647 | |
| `drift_margin_pct` (worst target) | 1.69 (800 MHz) | 0.98 (700 MHz) | −0.55 (700 MHz) | at least 0 (row `vco_drift_margin`), missed at ff_cold |
| CPU time (s) | 216.8 | 190.8 | 239.6 | 240 |

Every band is read through its DC tail current and the anchor map, not simulated band by band in
transient. The anchors still move by up to 1.2% inside their count window 25 ns after a step
(tt), and the five points of the 800 MHz band by up to 0.6% at ss_hot, which is why the transient
gains spread there. `tau_ns` is a first-order fit to a response that overshoots by 15 to 20%.
The drift margin is the smallest fine range left, over every band used at N = 8 to 16, after a
±5% supply and ±60 °C drift from the calibrated point, with the ring's own drift measured at the
800 MHz band applied to every band. Reruns of the same work at the later commits fb855ae (tt) and
d6670fa (ff_cold) gave the same figures at 248 and 252 s of CPU on a machine loaded to about 16 on
8 cores. A further run of the same command at 3166833 with one thread gave the same `low_mhz`,
`high_mhz` and `overlap_pct`, a `tau_ns` of 13.8, 17.2 and 8.4, a `drift_margin_pct` of 1.69, 0.93 and −0.54, and 234, 216
and 272 s of CPU at tt, ss_hot and ff_cold, over the budget at ff_cold.

| seed (run VS) | `low_mhz` | `high_mhz` | `overlap_pct` | band step irregularity at 0.45 V | CPU (s) |
|---|---|---|---|---|---|
| 1 | 290.88 | 1341.34 | 52.59 | 24.1% | 82.0 |
| 2 | 270.55 | 1291.14 | 62.60 | 21.6% | 80.9 |
| 3 | 280.13 | 1321.56 | 66.86 | 15.6% | 84.2 |
| 4 | 248.18 | 1230.67 | 69.97 | 13.3% | 71.1 |
| 5 | 239.88 | 1262.54 | 69.73 | 12.8% | 85.9 |
| 6 | 290.64 | 1348.24 | 70.89 | 11.1% | 78.8 |
| 7 | 275.05 | 1297.81 | 70.53 | 8.6% | 91.9 |
| 8 | 285.84 | 1330.84 | 60.56 | 8.9% | 107.7 |
| 9 | 272.84 | 1299.73 | 71.83 | 14.0% | 90.6 |
| 10 | 282.42 | 1322.26 | 62.32 | 14.5% | 91.0 |

Over the ten samples `low_mhz` spans 239.9 to 290.9 MHz (mean 273.6, σ 17.2), `high_mhz` 1230.7
to 1348.2 MHz (mean 1304.6, σ 36.6) and `overlap_pct` 52.6 to 71.8 (mean 65.8, σ 6.2). Every
sample meets rows `vco_low_mismatch`, `vco_high_mismatch` and `vco_overlap_mismatch`. The
nominal tt run has a step irregularity of 1.4%. A sample took 71 to 108 s of CPU (mean 86),
above the 90 s budget in four of ten on a loaded machine.

The replica loop was measured by AC runs with the loop broken at the op-amp input, and `i_ref` and
the drift by DC and short transient runs, all at commit 3166833 in development decks that are not
kept in the repository (schematic).

| corner, band | replica DC loop gain | unity gain | phase margin |
|---|---|---|---|
| tt, 0 | 38.7 dB | 73.4 MHz | 63.1° |
| tt, 63 | 34.7 dB | 97.6 MHz | 64.9° |
| ss_hot, 0 | 36.6 dB | 55.6 MHz | 64.8° |
| ss_hot, 63 | 24.4 dB | 75.2 MHz | 71.1° |
| ff_cold, 0 | 37.2 dB | 71.0 MHz | 70.3° |
| ff_cold, 63 | 41.2 dB | 110.8 MHz | 65.4° |

The small-signal replica loop meets 45 MHz at every corner, but the frequency answers a `vctrl`
step with about 4 ns of delay and a 5 ns or longer time constant, because the control path also
runs through the fine device's mirror and the `vbn` node. At ss_hot the top bands leave the
replica loop 24.4 dB of gain against the op-amp's 35 dB budget, which costs about 20 mV of level
accuracy. The core draws 2.16 mA (2.6 mW) at tt on the band for 800 MHz, with its references,
bias and output buffer.

### Divider (`divider` bench, run D)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| `miscounts` at N = 8 to 16 from 880 MHz | 0 | 0 | 0 | 0 (row `divider_count`) |
| `strobe_delay_ns` at N = 16 | 1.098 | 1.075 | 1.122 | next ÷2 falling edge |
| `early_lead_ns_n8` to `early_lead_ns_n16` | 1.026 to 1.030 | 0.988 to 0.992 | 1.057 to 1.060 | ÷2 falling edge before `fb_clk` |
| `top_miscounts` at N = 16 and 8 | 0 | 0 | 0 | 0 |
| `top_mhz` | 1450 | 1250 | 1800 | highest band at 0.85 V |
| `top_strobe_delay_ns`, `top_early_lead_ns_n16` | 0.646, 0.589 | 0.745, 0.649 | 0.531, 0.485 | |
| CPU time (user, s) | 68 | 69 | 71 | 120 |

The top frequencies are estimates set in the deck before the `vco` bench existed. Run V puts the
highest band at 1297, 1204 and 1361 MHz, inside them at every corner. Development runs of the
top-frequency case alone found the ÷M correct to 1.46 GHz at ss_hot, 2.1 GHz at tt and 2.6 GHz at
ff_cold. The input period at 880 MHz is 1.136 ns, so every early edge leads by 0.87 to 0.93 of a
period and the strobe follows by 0.95 to 0.99.

### Codes through the logic (`codes` deck, run C)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| `code_errors` | 0 | 0 | 0 | 0 |
| pump units at M = 4, 5, 6, 7, 8 | 4.00, 4.96, 5.87, 6.75, 7.59 | 3.79, 4.68, 5.53, 6.35, 7.15 | 4.15, 5.15, 6.09, 7.04, 7.94 | M, within 15% |
| CPU time (user, s) | 113 | 95 | 122 | |

Each code write now passes through the 384 cycles of `SETTLE`, so the deck spaces the codes 388
reference cycles apart and runs 39 µs, most of it with the divider clock stopped. In run U it gave
`code_errors` = 0 at every corner. Every whole feedback period was exactly 2M ÷2 input periods at every corner. The pump is checked
on its UP side only, with UP held on into 150 pF. A copy whose wrapper writes M in place of M − 4
gave `code_errors` = 5 at tt.

### Pump and detector (`pump` bench, run P2)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| `spur_dbc` | −57.56 | −58.89 | −58.53 | at most −32 (row `reference_spur`) |
| `ripple_uv` (50 MHz component of `vctrl`) | 938.1 | 964.4 | 845.9 | |
| `band_800`, `vctrl_800_v` | 29, 0.667 | 33, 0.673 | 28, 0.605 | |
| `kvco_mhz_per_v` (highest local gain near 800 MHz) | 149.2 | 129.7 | 168.9 | |
| `up_m8_065_ua`, `dn_m8_065_ua` | 58.1, 57.9 | 54.8, 54.7 | 60.5, 60.2 | 8 units of 7.5 µA at tt |
| `up_m4_065_ua`, `dn_m4_065_ua` | 30.4, 30.1 | 28.8, 28.4 | 31.4, 31.2 | 4 units |
| `mismatch_pct` over 0.45 to 0.85 V, M = 8 and 4 | 3.02 | 3.34 | 3.05 | at most 5 |
| `net_charge_fc` at 0.45 V, lock, 0.85 V | −0.77, −0.71, 0.08 | 0.65, 0.23, 0.89 | −0.86, −0.94, −0.30 | at most 1 in magnitude |
| `offset_ps` (static error implied at lock) | 12.6 | −4.7 | 8.6 | |
| `leak_na` with `pump_en` low | 0.11 | 12.5 | 0.05 | |
| `leak_enabled_na` (pump on, both switches off) | 0.45 | 31.2 | 0.03 | |
| `reset_ps` (up and dn together) | 365.5 | 429.6 | 289.9 | 250 to 500 |
| `skew_ps` (true against complement) | 8.5 | 11.6 | 6.3 | |
| `lor_dn_ns` (DN on after a missing edge) | 1.193 | 1.075 | 1.274 | |
| `lor_vctrl_peak_mv`, `lor_vctrl_20ns_mv` | −36.4, −21.3 | −29.8, −20.0 | −43.2, −21.6 | |
| `vbn_ref_dip_mv` on `pump_en` and `m[2:0]` steps | 0.001 | 0.000 | 0.002 | no disturbance |
| `period_change_pct` (largest, any step) | 0.57 | 0.31 | 0.48 | |
| CPU time (s) | 48.0 | 47.0 | 53.8 | 120 |

The bench drives the pump from the real detector with aligned edges and reads the charge of the
third cycle into a held control voltage. Its spur run closes the detector, pump and filter at the
feedback delay that nulls that charge, and its enable run steps `pump_en` and `m[2:0]` with the
ring running at the band for 800 MHz. `period_change_pct` is an upper bound that includes the
ring's own settling after its start. The pump currents follow `i_ref`, which changed again after
run P (commit 3166833). Between pulses the off UP sources are parked on the higher of `vctrl` and
`v_mid` by a follower inside the pump, because with their sources at ground they conducted in
reverse from `vctrl` at 125 °C (−3.32 fC at 0.85 V at ss_hot in run P). The rows of run P2 that
are not listed (`ripple_uv`, `band_800`, `kvco_mhz_per_v`, the unit currents, `offset_ps` and
`lor_dn_ns`) were not read again and keep their run P values.

### Loop model (`model` bench, runs M1 and M2)

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| `lock_n8`, `lock_n16` | 1, 1 | 1, 1 | 1, 1 | at least 1 (rows `model_lock_n8`, `model_lock_n16`) | M1, M2 |
| `phase_margin_deg` | 49.52 | 47.9 | 50.06 | at least 50 (row `phase_margin`), missed at tt and ss_hot in this run, met in run S | M2 |
| `phase_margin_deg` with the filter before its resize | 43.53 | 42.09 | 44.51 | missed | M1 |
| worst margin (M1) | N = 8, band 3, 178.9 MHz/V, 2.05 MHz | N = 8, band 5, 148.5 MHz/V, 1.75 MHz | N = 8, band 3, 214.7 MHz/V, 2.46 MHz | | M1 |
| `lor_flag_periods` | 1.239 | 1.247 | 1.279 | at most 2 (row `reference_loss_flag`) | M2 |
| `lor_drift_pct` | 1.558 | 0.982 | 2.443 | at most 5 (row `reference_loss_hold`) | M2 |
| characterised leakage with `pump_en` low (nA) | −0.106 | 12.56 | −0.041 | | M2 |
| replica lag (ns) | 13.19 | 16.72 | 8.39 | | M1 |
| review cases | 16 of 16 pass | 16 of 16 | 16 of 16 | | M1 |
| `jitter_ps` | not printed | not printed | not printed | at most 12 at tt (row `jitter`) | M1, M2 |
| CPU time with characterisation (s) | 238.2 | 236.8 | 253.5 | 300 | M1 |

The model part alone takes 8.5 to 10.6 s of CPU a corner, and the rest is the characterisation.
Neither run contained the jitter estimate, which the bench now runs at tt and which adds about 115
to 143 s there (run J). `model_bench --nominal` on the architecture's typical set gives 55.45° of margin,
a flag after 1.274 periods and 1.825% of drift.

The margin is missed because the ring's local gain over the bands used (116 to 216 MHz/V) is 1.2
to 2.2 times the 100 MHz/V for which the pump unit was chosen, and the replica lag is 5.2 to
8.1 ns (run K) against the 3.5 ns of a 45 MHz replica loop. Runs M1 and M2 used lags of 8.4 to
16.7 ns fitted on a 30 ns record. N = 8 is the worst, because its bands have the
highest gain.

The parameters that the characterisation gives the model at the present commit are below (run
K). The replica lag is now fitted on a 100 ns record after the step. The library's 30 ns record,
which run M1 and the `vco` bench's `tau_ns` use, gave 12 to 16 ns at tt where the longer record
gives 6.0 ns, and failed at ss_hot.

| parameter (run K) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and `vctrl` for 800 MHz | 29, 0.661 V | 33, 0.656 V | 27, 0.694 V |
| local gain of that band (MHz/V) | 141 to 146 | 119 to 126 | 164 to 167 |
| map against transient at the 800 MHz point (%) | +0.01 | −0.11 | +0.11 |
| replica lag (ns) | 6.00 | 8.12 | 5.20 |
| pump at m = 100, up and dn at 0.65 V (µA) | 58.08, 57.91 | 54.77, 54.66 | 60.48, 60.15 |
| pump at m = 000, up and dn at 0.65 V (µA) | 30.38, 30.07 | 28.74, 28.43 | 31.43, 31.23 |
| leakage with `pump_en` low (nA) | −0.106 | 12.54 | −0.039 |
| reset width (ps) | 367.8 | 439.4 | 291.9 |
| R (kΩ), C1 (pF) | 14.27, 29.71 | 16.01, 32.69 | 12.74, 26.74 |
| C2 with the `vctrl` loads (pF) | 2.020 | 2.344 | 1.827 |
| `v_mid` (V) | 0.6498 | 0.6173 | 0.6822 |
| park time constant (µs) | 0.790 | 1.264 | 0.506 |
| strobe delay less 1.25 ns (ps) | −47.0 | −69.3 | −24.9 |
| early lead less 1.25 ns (ps) | −96.8 | −135.7 | −68.6 |
| CPU time of the characterisation (s) | 188.8 | 197.4 | 250.9 |

A `model` bench run at tt on c60fd62 (06:58) took 175 s for its characterisation and gave 49.5°
of margin with both locks met. No `model` bench run has been recorded with the lag of run K.

### Random jitter at N = 16, 800 MHz (an estimate, run M3)

| source | ps rms (tt) | L at 1 MHz (dBc/Hz) | budget (ps) |
|---|---|---|---|
| ring devices, thermal | 12.58 | −90.1 | |
| ring devices, flicker | 14.19 | −88.8 | |
| tail mirror, band DAC, fine device | 20.42 | −85.8 | |
| buffers and code drivers | 0.13 | −130.0 | |
| oscillator line | 27.87 | | 7 |
| pump (both on, duty 0.0184) | 1.20 | −112.1 | |
| filter resistor | 0.55 | −116.7 | |
| pump and filter line | 1.32 | | 2 |
| `i_ref` (current branch, its amplifier, beta multiplier) | 14.99 | −88.4 | |
| replica bias (four cells and op-amp) | 15.84 | −87.9 | |
| swing reference divider | 3.50 | −100.7 | |
| references line | 22.09 | | 3 |
| divider and detector | not estimated | | 2 |
| total `jitter_ps` | 35.59 | | 8.1 (limit 12, stretch 10) |

The estimate is three times the specification's limit. The run used band 30 at 0.604 V
(799.9 MHz) with R 14.27 kΩ, C1 29.71 pF, C2 2.02 pF and a replica lag of 6.23 ns, and the
whole `model` bench took 197.9 s of CPU at tt on a lightly loaded machine. The six ring nodes are
taken as independent, which can move the ring lines by up to about 3 dB either way, and the pump's
flicker part is scaled by the duty, which overstates it. The design notes compare this design with
the two before it (runs J1 to J3, 52.3, 42.5 and 35.5 ps) and estimate what the limit needs.

### Logic (`logic` bench, run G)

| figure | value | source |
|---|---|---|
| `reset_unknowns` | 0 | Icarus, RTL (row `logic_reset`) |
| `failures` | 0 of 103 cases | model with the architecture's typical parameters and linear band tables (row `logic_bench`) |
| the same cases around an ideal stand-in loop | 0 of 103 | ctest `logicbench.ideal_loop` |
| cold start to lock, N = 8 to 16 | 55.8 µs from the enable write | model |
| cold start with 50 and 180 MHz/V fine gain, N = 8 and 16 | locked on the nearest band, `vctrl` 0.61 to 0.79 V | model |
| reference stopped about 1 µs into `ACQUIRE`, N = 8 and 16, feedback 1% fast and slow, ten phases | flag 0.17 to 1.19 periods after the first missing edge, DN on the pump 0 to 2.53 ns | model |
| reference stopped in `LOCKED`, N = 16 and 8 | pump off after 0.06 and 0.13 periods, flag after 1.07 and 1.13 | model |
| `ACQUIRE` time-out, forced one band low | neighbour above tried after 40 µs, locked at 51.7 µs | model |
| forced two bands low | `cal_fail`, `cal_done` low, pump off | model |
| slip with `vctrl` pinned 0.1% slow | lock rose 9 times, at most 0.94 µs each | model |

The lint gives no warning under Verilator `-Wall`, and Yosys synthesis finds no latch (1184
generic cells, 199 flip-flops at 2a2e5be). The logic bench uses the architecture's typical loop
parameters, not a corner set, and has no case of drift after calibration.

### Closed loop at N = 16, 800 MHz (`loop` bench, run L1)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| netlists (commit) | 733bbdd | 03995a7 | 733bbdd | |
| preset band, `vctrl` | 29, 0.660 V | 32, 0.700 V | 28, 0.604 V | |
| local gain of the preset band over 0.45 to 0.85 V (MHz/V) | 141.3 to 147.9 | 120.6 to 129.4 | 161.7 to 165.6 | 0.55 to 1.8 times 146 |
| band step at 0.65 V, bands 16 to 48 (MHz) | 14.85 | 13.87 | 16.00 | |
| `locked` | 1 | 1 | 1 | 1 (rows `lock_typical`, `lock_corners`) |
| `power_mw` | 2.846 | 2.510 | 3.419 | at most 14 at tt (row `power`) |
| `phase_error_ps` (last 20 cycles of a run that ends at lock) | 115.0 | 130.7 | 82.0 | at most 150 (stretch row `static_phase_error`) |
| first detector error (ns) | 1.899 | 1.874 | 1.918 | 2 ± 1 |
| settled inside 200 ps (µs) | 0.856 | 0.998 | 0.796 | |
| run ended (µs) | 1.25 | 1.40 | 1.20 | |
| settling inside 5% of the step, transistors and model (µs) | 0.820, 0.820 | 0.940, 0.900 | 0.800, 0.800 | |
| output peak, transistors and model (ns) | 2.281, 2.278 | 2.350, 2.228 | 2.327, 2.340 | |
| `settle_error_pct` | 0.00 | 4.26 | 0.00 | at most 20 (row `agreement_settling`) |
| `peak_error_pct` | 0.15 | 5.18 | 0.55 | at most 20 (row `agreement_peak`) |
| CPU time, oscillator runs and whole bench (s) | 101, 1639 | 90, 1631 | 97, 1700 | 1200 |

The transistor figures are from the schematic. The model's answer to the same step uses the preset
band's five-point curve from the bench's own oscillator runs and the pump, detector and filter
from the model's characterisation decks at the same corner, with no replica lag. Settling times
are taken at reference edges, so they resolve one reference period (20 ns, 2.4% of 0.82 µs), and
0.00% means the same sample. The ss_hot run used the netlists of 03995a7, before the swing
reference of 3166833, and ss_hot has not run on the present netlists.

In run L1 the bench missed its budget of 20 CPU minutes a corner, at 27 to 28 minutes on a machine
loaded to about ten runs on 8 cores. In run U, on the present netlists, it took 927 to 982 s. Every corner stays under 30 minutes, so the two-run method of the
specification was not used. The simulated time is what costs: settling inside 200 ps takes 0.8 to
1.0 µs, because the 2 ns step undershoots by about 0.37 ns, and the 20 held cycles add 0.4 µs.
`phase_error_ps` is read over the last 20 cycles of a run that ends 20 cycles after lock, so it
carries the slow tail of the filter zero after that undershoot, and the first cut read 27.3 ps
at tt over 2.6 to 3 µs of a 3 µs run (run L0).

### Plots

![lock](doc/plots/lock_tt.png) ![agreement](doc/plots/agreement_tt.png)
![phase noise](doc/plots/phase_noise_tt.png) ![tuning](doc/plots/tuning_tt.png)

| plot | content | run |
|---|---|---|
| `doc/plots/lock_tt.png` | lock transient at tt, schematic | U |
| `doc/plots/agreement_tt.png` | detector error of the transistors and the model after the same step, tt | U |
| `doc/plots/phase_noise_tt.png` | phase noise by source, an estimate (schematic noise, model loop) | U |
| `doc/plots/tuning_tt.png` | tuning curve of the preset band from the `loop` bench's oscillator runs, schematic | U |

### Open items

The rows and parts that are not met or not built stand in `signoff/pending`, each with its
reason. In run U the jitter estimate is three times its limit after three designs, and the
drift margin is negative at ff_cold. The replica loop is slower than planned, and a 60 mV supply
step in lock leaves the loop outside 200 ps for most of the 0.8 µs that `make supply-step` runs
after it at tt and ss_hot. The drawn core, the logic's flow, the layout fault, the crossings and
the datasheet are not built.

## Documents

- `doc/design_review.rst`: the findings of the design review of the plan, their fixes and the
  tests and runs that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix, and the filter
  calculation.
- `rtl/README.md`: the control logic's ports, registers, sequence, chosen numbers and clock
  domains.

# velring-clockgen

velring-clockgen is the clock generator of the SoC: an integer-N charge-pump PLL on IHP SG13G2
(sg13_lv devices, one 1.2 V ±5% supply, −40 to 125 °C). It multiplies a 50 MHz reference by
N = 8, 10, 12, 14 or 16 to give 400 to 800 MHz. The oscillator is a three-stage differential
multi-pass ring whose stages take their auxiliary inputs, crossed, from the stage two back. Its
tail current is a 6-bit band DAC plus a degenerated fine device on the control voltage, and a
balanced replica stage with a one-stage op-amp sets the ring's crossing level. A tri-state
detector, a source-switched pump and a second-order rppd/cap_cmim filter close the loop.

```
ref_clk ──► PFD ──up/dn──► pump ──► filter ──vctrl──► ring ──► buffer ──► clk_out
             ▲                ▲                         ▲  ▲             │
             │ fb_clk         │ m[2:0], pump_en          │  │ band[5:0]   │
             └── ÷M (4..8) ◄──┴──── ÷2 (TSPC) ◄──────────┼──┼─────────────┘
                 │ fb_strobe                             │  │
            bias (beta multiplier) ──► swing reference ──┘  replica bias
```

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire
loads, nothing extracted, no model). All come from one run of `.ci/run` on a clean clone of
commit 89d146f on 2026-12-22, which ran `signoff run signoff/velring.toml` (loop, divider) and
`make blocks` (detector, charge). The run ended SIGNOFF OPEN, with every open item in
`signoff/pending`.

### Closed loop at N = 16, 800 MHz (`loop` bench)

| figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|
| `locked` | 1 | 1 | 1 | 1 (rows `lock_typical`, `lock_corners`) |
| `power_mw` | 3.50 | 3.24 | 3.98 | at most 14 at tt (row `power`) |
| `phase_error_ps` (static) | 27.3 | 49.7 | 16.9 | at most 150 (stretch row `static_phase_error`) |
| first detector error (ns) | 1.900 | 1.874 | 1.916 | 2 ± 1 |
| settled inside 200 ps (µs) | 0.82 | 1.42 | 0.62 | |
| preset band, `vctrl` at 800 MHz | 34, 0.608 V | 52, 0.628 V | 22, 0.699 V | |
| local gain of the preset band over 0.45 to 0.85 V (MHz/V) | 93.5 to 100.0 | 28.5 to 56.6 | 117.2 to 125.9 | |
| band step at 0.65 V (MHz) | 11.29 | 8.47 | 14.08 | |
| CPU time of the bench (s) | 2793 | 2691 | 2985 | |

The `spec` group of the sign-off ran the three corners in parallel and took 2986 s of wall time.
The `divider` bench took 314, 289 and 328 s of wall time on one thread. `make blocks` ran the `detector` and `charge`
benches one after another at the three corners in about 25 minutes, and the whole `.ci/run` took
76 minutes on 8 cores.
Figures `settle_error_pct` and `peak_error_pct` need the loop model and are not printed yet.

### Blocks

| bench | figure | tt | ss_hot | ff_cold | limit or aim |
|---|---|---|---|---|---|
| `divider` | `miscounts` at N = 8 to 16 from 880 MHz | 0 | 0 | 0 | 0 (row `divider_count`) |
| `divider` | `strobe_delay_ns` at N = 16 | 1.138 | 1.132 | 1.144 | next ÷2 falling edge |
| `detector` | `reset_ps` (up and dn together) | 369.4 | 442.6 | 292.6 | 250 to 500 |
| `detector` | `skew_ps` (true against complement) | 8.8 | 9.8 | 5.5 | |
| `charge` | `up_ua`, `dn_ua` at 0.65 V | 60.8, 60.1 | 52.9, 52.3 | 71.8, 70.8 | 8 units of 7.5 µA at tt |
| `charge` | `mismatch_pct` over 0.45 to 0.85 V | 2.20 | 2.33 | 2.37 | at most 5 |
| `charge` | `net_charge_fc` at 0.45, 0.65, 0.85 V | −0.03, −0.26, −0.54 | 1.12, 0.30, −2.11 | −0.58, −0.78, −0.91 | at most 1 in magnitude |
| `charge` | `offset_ps` (static error implied at 0.65 V) | −4.3 | 5.0 | −13.0 | |
| `charge` | `leak_na` with `pump_en` low | 0.017 | 4.8 | 0.032 | |

The pump figures are at M = 8 with both switches pulsed for 300 ps every 20 ns. The static phase
error of the closed loop at tt (27.3 ps) is larger than the 4.3 ps that the pump's net charge
implies, and its other sources (timing between the detector's UP and DN paths and the pump's
switches) have not been separated yet.

![tuning](doc/plots/tuning_tt.png) ![lock](doc/plots/lock_tt.png)

The plots are drawn by `scripts/plots.py` from the tt loop run of the same CI run.

## Blocks

Every analog block is a hand-written ngspice subcircuit in `spice/`, one block a file, with kit
MOS devices, rppd resistors and cap_cmim capacitors. Junction areas are given on every MOS and every
net carries an estimated wire load of 0.1 fF per µm of planned route, at least 5 fF.

| block | file | content |
|---|---|---|
| delay cell | `spice/vco_cell.sp` | NMOS main pair, NMOS auxiliary pair, cross-coupled PMOS pair, PMOS loads on `vbp`, tail on `vbn` |
| band DAC | `spice/band_dac.sp` | 9-unit base and binary-weighted units mirrored from `vbn_ref`, switched by `band[5:0]` |
| ring | `spice/vco_ring.sp` | three cells, DAC, fine device with an rppd source resistor, tail mirror |
| replica bias | `spice/replica_bias.sp` | a balanced cell with its inputs and outputs at `v_low`, op-amp driving `vbp` |
| op-amp | `spice/opamp.sp` | one-stage NMOS pair with a PMOS mirror, tail from `nbias` |
| swing reference | `spice/swing_ref.sp` | rhigh divider for `v_low` and `v_mid`, op-amp forcing VDD − `v_low` across an rppd to make `i_ref` |
| bias | `spice/bias.sp` | beta multiplier with start-up |
| output buffer | `spice/out_buffer.sp`, `spice/out_buffer_dummy.sp` | pseudo-NMOS differential-to-single-ended stage and two inverters; input-only dummy for the other stages |
| ÷2 | `spice/tspc_div2.sp` | TSPC toggle flip-flop |
| ÷M | `spice/prog_div.sp`, `spice/prog_div_flop.sp` | loadable 3-bit counter of transmission-gate flip-flops, M = 4 to 8, `fb_clk` and `fb_strobe` |
| detector | `spice/pfd.sp` | two resettable flip-flops, reset gate through an rhigh/cap_cmim delay, matched true and complement outputs |
| pump | `spice/charge_pump.sp` | cascoded units of 7.5 µA mirrored from `vbn_ref`, one source switch and one rail clamp a side, `pump_en`, `vctrl_hold` to `v_mid` |
| filter | `spice/loop_filter.sp` | rppd R in series with cap_cmim C1, cap_cmim C2 across |
| analog top | `spice/clockgen_analog.sp` | all of the above |

Behavioural stand-ins with the same ports are kept in `spice/behavioural/` for development and for
the two-run method. `benches/behavioural_loop.sp` closes the loop on them.

## Codes

`m[2:0]` carries M − 4. The divider and the pump decode it as follows.

| m[2:0] | ÷M | N | output (MHz) | pump units | pump current (µA) |
|---|---|---|---|---|---|
| 000 | 4 | 8 | 400 | 4 | 30.0 |
| 001 | 5 | 10 | 500 | 5 | 37.5 |
| 010 | 6 | 12 | 600 | 6 | 45.0 |
| 011 | 7 | 14 | 700 | 7 | 52.5 |
| 100 | 8 | 16 | 800 | 8 | 60.0 |

Codes 101 to 111 are not used.

## Use

The machine needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the
`signoff` command. `scripts/setup.sh` installs cmake, g++, make and python3 from the distribution
where they are missing and checks the rest. Two commands set up and use a fresh machine:

```
scripts/setup.sh && make loop    # the transistor loop at tt: prints lock, power and phase error
scripts/setup.sh && make test    # the unit tests that CI runs
```

`make loop CORNER=ss_hot` runs another corner. `make signoff` runs the whole sign-off, `make blocks`
runs the detector and pump benches at every corner, `make behavioural` closes the loop on the
behavioural blocks, `make tables` builds the gm/ID and delay tables into `build/tables`, and
`make plots` draws the tuning curve and the lock transient of the last tt loop run into
`doc/plots` (it needs matplotlib, `pip install matplotlib`).

## Sign-off

The project needs the `signoff` command, which judges the design against the specification's
limits in `signoff/velring.limits.toml` (a copy of the locked limits, included by
`signoff/velring.toml`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on the items listed in `signoff/pending`, each with its reason.

CI (`.ci/run`) builds everything from source, runs the unit tests, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Documents

- `doc/design_review.rst`: the findings of the design review of the plan, their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix, and the filter
  calculation.

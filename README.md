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

RESULTS_TABLE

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
| ÷M | `spice/prog_div.sp` | loadable 3-bit counter, M = 4 to 8, `fb_clk` and `fb_strobe` |
| detector | `spice/pfd.sp` | two resettable flip-flops, NAND reset through a delay |
| pump | `spice/charge_pump.sp` | source-switched units of 7.5 µA, `pump_en`, `vctrl_hold` to `v_mid` |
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

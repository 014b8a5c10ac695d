# Control logic

`velring_ctrl` calibrates the oscillator band at start-up, closes the loop, reports lock, keeps
the band through a loss of lock and watches the reference. It runs on the 50 MHz reference and
on three clocks from the divider (`fb_clk`, `fb_strobe` and `fb_early`). The band is found by a
binary search with the pump off and `vctrl` parked at `v_mid`, by counting feedback edges over
256 reference cycles. The loop is then closed, and lock is declared on phase and on frequency
together.

| file | module |
|---|---|
| `velring_ctrl.sv` | top: reference gray count, crossings, output gating |
| `velring_seq.sv` | sequencer, band search, counting window, lock and loss-of-lock decisions, slip sum |
| `velring_fb_detect.sv` | `up` and `dn` samples, lock runs, loss-of-reference detector (strobe domain) |
| `velring_fb_counter.sv` | feedback edge counter in gray, and its lowest binary bit for the pump stop (`fb_clk` domain) |
| `velring_regs.sv` | register block |
| `velring_sync.sv` | two-flop synchroniser, also used for reset release |

## Ports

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

## Registers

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

A write of `n_code` codes 101 to 111 leaves `n_code` unchanged, because the divider has no setting
for them. A write that changes `n_code` while the sequence runs, or `restart`, restarts it at
`SETTLE`, and clearing `enable` returns it to `RESET`. Other addresses
read 0.

## Sequence

| state | outputs | leaves when |
|---|---|---|
| `RESET` | band 100000, pump off, `vctrl_hold` on | `enable` set |
| `SETTLE` | pump off, `vctrl_hold` on | 384 reference cycles, then `SEARCH`, or `ACQUIRE` on the forced band with `band_force` set |
| `SEARCH` | pump off, `vctrl_hold` on, band under test | six steps from the MSB and the counts of bands B and B+1 |
| `CHECK` | as `SEARCH` | kept band within the limit, else `FAIL` with `cal_fail` |
| `ACQUIRE` | pump on, `vctrl_hold` off | lock, or after 2000 cycles the neighbouring band once, then `FAIL` |
| `LOCKED` | `lock` high | four bad strobes in a row or a count 2 or more from 256, then `TRACK` with `lock_lost` |
| `TRACK` | `lock` low, band kept, pump on, `vctrl_hold` off | 64 good strobes in a row and a count within 1 of 256, then `LOCKED`; a slip sum of 4 counts, then `SETTLE` |
| `HOLD` | pump off, band frozen, `ref_lost` high, `vctrl_hold` on only if calibration had not finished | 16 reference edges with the detector clear, then `ACQUIRE`, or `SETTLE` if calibration had not finished |
| `FAIL` | pump off, `vctrl_hold` on, `cal_fail` high, `cal_done` low | `restart`, a new `n_code` or `enable` cleared |

Each search step sets its bit, waits 8 cycles, counts feedback edges over a 256-cycle window and
keeps the bit if the count is below 256, the count of a feedback clock exactly on the reference.
Bands B and B+1 are then counted again and the one whose count is nearer 256 is kept (B alone if
B is 63). The result of a window is used three cycles after it closes, so that a loss of
reference that stalled the window reaches the sequencer first and the count is discarded. The
neighbouring band tried in `ACQUIRE` lies towards the last count (the band above if that count was
below 256).

Every search starts in `SETTLE`, whether from `RESET`, from `HOLD`, after a slip sum that reached
its limit or after a new `n_code`, because `vctrl` may then be anywhere from 0 to 1.2 V and is parked on `v_mid` from
there. The park follows the filter through the hold switch with a time constant of 0.79, 1.26 and
0.51 µs at tt, ss_hot and ff_cold, and a wait of 64 cycles left 0.19 V of a park from 0 V at
ss_hot when the first count began, more than two band steps. With 384 cycles the first count
begins 396 cycles (7.92 µs) after `SETTLE` is entered, 6.3 time constants at ss_hot, and 1.2 mV
is left. At the highest fine gain there (161 MHz/V) that moves the oscillator by 0.2 MHz, against
a smallest band step of 13.9 MHz. The count must see less than a tenth of a band step, well inside
the quarter that would move a search decision, which still holds with a time constant of 1.83 µs.
A start, a restart, a new N and a search after the slip sum each take 6.4 µs longer.

A new sequence changes `band_o` and `m_o` only four cycles after it starts, once the strobe domain
has taken the loss-of-reference setting of the new state. Step 0 of the search waits four cycles
longer for it. Without this wait a change of `n_code` in `LOCKED` moved the band to mid-scale while
the detector still flagged on one empty strobe, and `ref_lost` rose.

## Lock keeping

A loss of lock keeps the band. `TRACK` leaves the pump on and both detectors armed, so the loop
rides through a phase disturbance that it can correct, such as a supply step, and returns to
`LOCKED` on the same band. A loss of reference goes to `HOLD`, and a write of `n_code` or `restart`
to `SETTLE`, as from `LOCKED`. `lock_lost` is set on the way into `TRACK`.

A band that the fine range can no longer hold does not show as a large count. With `vctrl` at a
rail the count measures only the error left beyond the rail, 257 or 258 for a residual of 0.6%,
inside the loss-of-lock limit. It shows as slipping cycles. The sequencer therefore keeps a signed
sum of (count − 256) over the windows from the one in which lock was lost, carried through a return
to `LOCKED` until `LOCKED` has held for four windows, and restarts calibration at `SETTLE` when the
sum reaches ±4. The windows run back to back, so the sum is the net number of feedback cycles
gained or lost, give or take one. A loop that rides through keeps it within a cycle or two, while
a band that cannot be held adds to it window after window. In the loop model a 3% jump of the
oscillator in lock moved the phase by at most 0.88 of a feedback cycle (ss_hot), and a residual of
0.3% beyond the control window restarted calibration 3 to 24 µs after the jump at every corner
(design notes, "Lock keeping").

## Chosen numbers

| figure | value | basis |
|---|---|---|
| settling time | 384 cycles (7.68 µs) | the park of `vctrl` on `v_mid` at ss_hot |
| count window | 256 cycles, target 256 | 3.1 MHz of `clk_out` a count at N = 16 |
| `CHECK` limit, counts from 256 | 13, 12, 11, 10, 9 at N = 8, 10, 12, 14, 16 | worst half band step plus the fine range left after drift |
| `ACQUIRE` time-out | 2000 cycles (40 µs) a band | |
| lock | 64 good strobes in a row and a count within 1 of 256 | |
| loss of lock | 4 bad strobes in a row or a count 2 or more from 256 | |
| slip sum limit | ±4 counts | a 3% jump that the loop rides through moves the sum by 2 at most (model), and a 0.3% residual beyond the rail reaches 4 within 25 µs |
| pump stop | `dn` high at a strobe stops the pump until the next reference or feedback edge | |
| loss of reference, `ACQUIRE`, `LOCKED` and `HOLD` | two empty strobes in a row, or one after an interval whose last edge came before `fb_early` | |
| loss of reference, `SETTLE`, `SEARCH`, `CHECK` | six empty strobes in a row | feedback up to 300 MHz |
| return from `HOLD` | 16 reference edges | |

The `CHECK` limit is the measured oscillator's worst half band step near each target, plus the
2.9% of fine range that the `vco` bench's drift row leaves beyond a nearest-band choice after a 5%
supply and 60 °C drift, expressed in counts (a count is N × 50 MHz / 256). A band inside the limit
can therefore still be held after that drift at every corner, and every limit lies below the reach
of the control window from `v_mid` at ss_hot. The design notes give the figures (function
`check_limit` in `velring_seq.sv`).

A good strobe finds `up` and `dn` low at `fb_strobe` and `up` low at `fb_early`. The
`fb_early` sample is what tells a reference lead of 2 ns from one of 18 ns, because by the strobe
`up` has been reset in both cases.

In `ACQUIRE` and `HOLD` a feedback clock faster than the reference legitimately gives an empty
strobe now and then, always just after an edge that came late in the interval before, between
`fb_early` and `fb_strobe`. One empty strobe therefore flags only when the last edge came before
`fb_early`, and two empty strobes flag in any case. This holds for a feedback clock up to 12.5%
fast at N = 16 (the 2.5 ns from `fb_early` to `fb_strobe` over 20 ns) and 25% fast at N = 8, and
keeps the flag within 1.3 reference periods of the first missing edge with the feedback 1% fast
or slow. In the search the feedback can run at four times the reference, so six empty strobes are
needed there. The 2-bit count reads four edges between strobes as none, so the feedback must also
stay above a quarter of the reference (200 MHz of `clk_out` at N = 16), which every band meets
with `vctrl` parked.

A strobe that finds `dn` still high stops the pump until the next reference edge or the next
feedback edge, whichever comes first. After a missing edge the detector's DN therefore drives the
pump from each feedback edge to its strobe (1.25 ns at N = 16, 2.5 ns at N = 8) until the flag,
at most twice, whatever the phase at the loss, instead of up to a reference period until an empty
strobe is seen. The feedback edge must end the stop as well, because with the feedback leading
by more than the strobe delay less the reset width (about 0.85 to 1.25 ns at N = 16) no reference
edge comes between the strobe and the next feedback edge, and a stop held until the reference
would blank that cycle's DN pulse, so the feedback could not be brought back. A DN pulse is also cut at
the strobe when the feedback leads by more than the strobe delay, so the pull-in of a fast
oscillator is slower then. The flag follows the rule above, in lock about one period after the
missing edge. A phase excursion past the strobe,
as after a sudden 3% change of the oscillator, gives a single empty strobe, and flagging on one
in `LOCKED` sent a loop that had only lost lock to `HOLD` with `ref_lost` raised. `TRACK` uses the
setting of `LOCKED`.

## Clock domains

| from | to | signals | method |
|---|---|---|---|
| `fb_clk_i` | `ref_clk_i` | 12-bit feedback count | gray register, `velring_sync` |
| `fb_strobe_i` | `ref_clk_i` | loss flag, lock run, bad-run toggle | `velring_sync` |
| `ref_clk_i` | `fb_strobe_i` | loss-of-reference setting, detector clear, lock arm | `velring_sync` (setting gray ordered) |
| `rst_ni` | `ref_clk_i`, `fb_clk_i`, `fb_strobe_i` | reset release | `velring_sync` on a constant 1 |
| `ref_clk_i` | `fb_strobe_i`, `fb_early_i` | 2-bit reference gray count | sampled directly |
| `up_i`, `dn_i` | `fb_strobe_i`, `fb_early_i` | detector pulses | sampled directly |
| `fb_early_i` | `fb_strobe_i` | `up` and reference count samples | timed, one ÷2 period apart |
| `fb_clk_i` | `fb_strobe_i` | lowest bit of the feedback count, for the pump stop | timed, one ÷2 period apart |

The reference count and the detector pulses are sampled directly because the decision must be
made at that strobe. Each synchroniser would cost a strobe period, and each nanosecond of held DN
after a missing edge moves the output by about 0.6%. A gray count caught while it moves reads as
either neighbour, and in lock no reference edge lies near the strobe. The loss flag clears
`pump_en_o` and `lock_o` through a gate without waiting for a reference edge, and the pump stop
clears `pump_en_o` the same way. The stop is the AND of the `dn` sample, an equality of the
gray count with its last sample and an equality of the feedback counter's lowest bit with its
sample at the strobe. That bit changes at `fb_clk`, one strobe delay before it is sampled, so the
sample is a timed path. The stop may glitch for a gate delay when the `dn` sample falls at a
strobe, which only shortens a pump pulse.

The 12-bit feedback count runs at up to about 200 MHz during the search, so its gray bits must
reach the first synchroniser flops with less skew than one feedback period (5 ns).

## Checks

| check | command | result |
|---|---|---|
| lint | `tests/rtl/lint.sh` (ctest `rtl.lint`) | Verilator `-Wall` clean, Yosys `synth` with `check -assert`, no latch |
| reset | `tests/rtl/reset_test.sh` (ctest `rtl.reset`) | Icarus, prints `reset_unknowns` |
| closed loop | `src/logicbench/logic.sh` (bench `logic`) | reset test and the logic bench around the loop model, prints `reset_unknowns` and `failures` |
| planted faults | `tests/faults/logic_*.patch` | a copy with the early sample on `dn`, with the pump stop ending only at a reference edge, and with a slip sum that never restarts, each of which must fail the logic bench |
| stand-in loop | ctest `logicbench.ideal_loop` | the same cases around an ideal pump, filter and divider |

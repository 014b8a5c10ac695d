velring-clockgen datasheet
==========================

velring-clockgen is an integer-N charge-pump PLL on IHP SG13G2 (sg13_lv devices). It multiplies a
50 MHz reference by N = 8, 10, 12, 14 or 16 and gives a single-ended clock of 400 to 800 MHz in
100 MHz steps from one 1.2 V supply.

The oscillator is a three-stage differential multi-pass ring. Each stage takes its auxiliary
inputs, crossed, from the stage two back. A 6-bit band DAC sets the tail current in 64 bands, and
the loop's control voltage ``vctrl`` tunes a parallel fine tail over 0.45 to 0.85 V. A replica of
two stages with a one-stage op-amp sets the ring's crossing level. A tri-state detector, a
source-switched pump of 7.5 µA units and a second-order rppd and cap_cmim filter close the loop
through a TSPC ÷2 and a programmable ÷M (M = 4 to 8). The pump current is M units, so the loop
gain does not change with N.

The control logic is written in SystemVerilog and runs on the reference. It finds the band by a
binary search at start-up, closes the loop, reports lock, keeps the band through a loss of lock
and watches the reference. Registers are written through a simple bus clocked by the reference.

Block diagram
-------------

::

                ┌───────────────────────────── clockgen_analog ──────────────────────────────┐
    ref_clk ───►┼ PFD ──up/dn──► pump ──► filter ──vctrl────► ring ──► buffer ──┬────────────┼──► clk_out
                │  ▲                                           ▲                │            │
                │  └─ fb_clk ── ÷M ◄── ÷2 (TSPC) ◄─────────────┼────────────────┘            │
                │                                              │                             │
                │  bias ──► swing reference ──► replica bias ──┘                             │
                └────────────────────────────────────────────────────────────────────────────┘
                     fb_clk, fb_strobe, fb_early, up, dn │    ▲ band[5:0], m[2:0], pump_en, vctrl_hold
                                                         ▼    │
                ┌─────────────────────────────── velring_ctrl ───────────────────────────────┐
    ref_clk ───►┼ sequencer, band search, lock and loss of reference detection               ┼──► lock_o, ref_lost_o
    bus ◄──────►┼ registers                                                                  │
                └────────────────────────────────────────────────────────────────────────────┘

The analog top ``clockgen_analog`` contains the bias (beta multiplier), the swing reference that
makes ``v_low``, ``v_mid`` and ``i_ref``, the VCO core with its replica bias, the output buffer
with dummy loads on the other stages, the ÷2 and ÷M, the detector, the pump and the filter. The
VCO core is the one drawn block.

Ports
-----

The IP is the analog top and the logic joined as in the last column below. Only ``ref_clk``,
``clk_out``, the supply and the logic's bus, reset and status ports leave the IP.

.. list-table:: Analog top ``clockgen_analog``
   :header-rows: 1

   * - port
     - direction
     - width
     - function
     - joined to
   * - ``ref_clk``
     - in
     - 1
     - 50 MHz reference
     - ``ref_clk_i`` and the IP's reference input
   * - ``band5`` to ``band0``
     - in
     - 6
     - oscillator band
     - ``band_o``
   * - ``m2`` to ``m0``
     - in
     - 3
     - ÷M and pump code, M − 4
     - ``m_o``
   * - ``pump_en``
     - in
     - 1
     - pump enable
     - ``pump_en_o``
   * - ``vctrl_hold``
     - in
     - 1
     - parks ``vctrl`` at ``v_mid`` and bypasses the band line filter
     - ``vctrl_hold_o``
   * - ``clk_out``
     - out
     - 1
     - output clock, valid while ``lock_o`` is high
     - the IP's output
   * - ``fb_clk``
     - out
     - 1
     - feedback clock from the ÷M
     - ``fb_clk_i``
   * - ``fb_strobe``
     - out
     - 1
     - the ÷2 falling edge after each ``fb_clk`` edge
     - ``fb_strobe_i``
   * - ``fb_early``
     - out
     - 1
     - the ÷2 falling edge before each ``fb_clk`` edge
     - ``fb_early_i``
   * - ``up``, ``dn``
     - out
     - 1
     - detector outputs
     - ``up_i``, ``dn_i``
   * - ``vctrl``
     - analog
     - 1
     - loop filter node, brought out for the testbenches
     - not connected
   * - ``vdd``, ``vss``
     - supply
     - 1
     - 1.2 V supply and ground
     - the IP's supply

.. list-table:: Control logic ``velring_ctrl``
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``ref_clk_i``
     - in
     - 1
     - 50 MHz reference, clocks the registers and the sequencer
   * - ``rst_ni``
     - in
     - 1
     - asynchronous reset, active low
   * - ``psel_i``, ``penable_i``, ``pwrite_i``
     - in
     - 1
     - register write on a rising ``ref_clk_i`` edge with all three high
   * - ``paddr_i``
     - in
     - 4
     - register address
   * - ``pwdata_i``
     - in
     - 8
     - write data
   * - ``prdata_o``
     - out
     - 8
     - read data, combinational from ``paddr_i``
   * - ``fb_clk_i``, ``fb_strobe_i``, ``fb_early_i``
     - in
     - 1
     - divider clocks from the analog top
   * - ``up_i``, ``dn_i``
     - in
     - 1
     - detector outputs, asynchronous pulses
   * - ``band_o``
     - out
     - 6
     - oscillator band
   * - ``m_o``
     - out
     - 3
     - divider and pump code, M − 4
   * - ``pump_en_o``
     - out
     - 1
     - pump enable
   * - ``vctrl_hold_o``
     - out
     - 1
     - parks ``vctrl`` at ``v_mid``
   * - ``lock_o``
     - out
     - 1
     - loop locked
   * - ``ref_lost_o``
     - out
     - 1
     - loss of reference

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - field
     - access
     - reset
   * - 0x0
     - ``CTRL``
     - 0
     - ``enable``
     - rw
     - 0
   * -
     -
     - 3:1
     - ``n_code`` (M − 4)
     - rw
     - 100 (N = 16)
   * -
     -
     - 4
     - ``band_force``
     - rw
     - 0
   * -
     -
     - 5
     - ``restart``
     - w, reads 0
     - 0
   * - 0x1
     - ``BAND``
     - 5:0
     - forced band on write, band in use on read
     - rw
     - 100000
   * - 0x2
     - ``STATUS``
     - 0
     - ``lock``
     - r
     - 0
   * -
     -
     - 1
     - ``cal_done``
     - r
     - 0
   * -
     -
     - 2
     - ``cal_fail``
     - r
     - 0
   * -
     -
     - 3
     - ``ref_lost``
     - r
     - 0
   * -
     -
     - 4
     - ``lock_lost``, sticky
     - r, write 1 to clear
     - 0

Other addresses read 0. ``n_code`` selects the output frequency.

.. list-table::
   :header-rows: 1

   * - ``n_code``
     - M
     - N
     - output (MHz)
     - pump units
   * - 000
     - 4
     - 8
     - 400
     - 4
   * - 001
     - 5
     - 10
     - 500
     - 5
   * - 010
     - 6
     - 12
     - 600
     - 6
   * - 011
     - 7
     - 14
     - 700
     - 7
   * - 100
     - 8
     - 16
     - 800
     - 8

A write of codes 101 to 111 leaves ``n_code`` unchanged. A write that changes ``n_code`` while the
sequence runs, or a write of ``restart``, starts the sequence again at ``SETTLE``. Clearing
``enable`` returns it to ``RESET``.

Start-up and calibration
------------------------

After reset the logic waits in ``RESET`` with band 100000, the pump off and ``vctrl`` held at
``v_mid``. Writing ``CTRL`` with ``enable`` set and the wanted ``n_code`` starts calibration.

``SETTLE`` waits 384 reference cycles (7.68 µs) so that ``vctrl`` has settled on ``v_mid`` at
every corner. ``SEARCH`` then finds the band by a binary search from the MSB with the pump off.
Each step sets its bit, waits 8 cycles, counts feedback edges over 256 reference cycles and keeps
the bit if the count is below 256. Bands B and B+1 are then counted again, and the one whose count
is nearer 256 is kept. ``CHECK`` accepts the band if its count lies within 13, 12, 11, 10 or 9 of
256 at N = 8, 10, 12, 14 or 16, and otherwise stops in ``FAIL`` with ``cal_fail`` set. These limits
keep every accepted band lockable after a 5% supply and 60 °C drift.

``ACQUIRE`` turns the pump on and releases ``vctrl``. Lock is declared after 64 good strobes in a
row together with a count within 1 of 256. A good strobe finds ``up`` and ``dn`` low at
``fb_strobe`` and ``up`` low at ``fb_early``. If lock does not come within the time-out, the
neighbouring band is tried once before ``FAIL``. With ``band_force`` set, ``SETTLE`` goes straight
to ``ACQUIRE`` on the band written to ``BAND``.

``clk_out`` is valid only while ``lock`` is high. The lock time from cold start is given under
Electrical characteristics.

.. list-table::
   :header-rows: 1

   * - state
     - outputs
     - leaves when
   * - ``RESET``
     - band 100000, pump off, ``vctrl_hold`` on
     - ``enable`` set
   * - ``SETTLE``
     - pump off, ``vctrl_hold`` on
     - the settling time, then ``SEARCH``, or ``ACQUIRE`` with ``band_force``
   * - ``SEARCH``
     - pump off, ``vctrl_hold`` on, band under test
     - six steps from the MSB, then bands B and B+1 counted
   * - ``CHECK``
     - as ``SEARCH``
     - kept band within the limit, else ``FAIL``
   * - ``ACQUIRE``
     - pump on, ``vctrl_hold`` off
     - lock, or after 2000 cycles (40 µs) the neighbouring band once, then ``FAIL``
   * - ``LOCKED``
     - ``lock`` high
     - four bad strobes in a row or a count 2 or more from 256, then ``TRACK`` with ``lock_lost``
   * - ``TRACK``
     - ``lock`` low, band kept, pump on
     - lock again, then ``LOCKED``, or a slip sum of ±4 counts, then ``SETTLE``
   * - ``HOLD``
     - pump off, band frozen, ``ref_lost`` high
     - 16 reference edges, then ``ACQUIRE``, or ``SETTLE`` if calibration had not finished
   * - ``FAIL``
     - pump off, ``vctrl_hold`` on, ``cal_fail`` high
     - ``restart``, a new ``n_code`` or ``enable`` cleared

Loss of lock and loss of reference
----------------------------------

A loss of lock keeps the band and the pump, and the loop pulls back to lock on the same band by
itself. Calibration starts over only when the feedback has gained or lost four cycles in all since
lock was lost, which is how a band that the fine range can no longer hold shows.

The loss of reference is detected on the feedback clock. A strobe is empty when no reference edge
has come since the one before. In ``ACQUIRE``, ``LOCKED`` and ``HOLD`` two empty strobes in a row
raise ``ref_lost``, and so does one empty strobe after an interval whose last reference edge came
before ``fb_early``. During the search six empty strobes are needed, because the feedback can run
at up to four times the reference there. The flag turns the pump off at once and freezes the band,
so ``vctrl`` holds the output frequency. Once the reference is back, the loop returns to
``ACQUIRE``.

Operating conditions
--------------------

Every figure below comes from simulation at the corners in the table. The resistor and
capacitor corners follow the MOS corner.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors and capacitors
     - supply (V)
     - temperature (°C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - ss_hot
     - slow
     - worst case
     - 1.14
     - 125
   * - ff_cold
     - fast
     - best case
     - 1.26
     - −40

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.2 V ±5%
   * - temperature
     - −40 to 125 °C
   * - reference
     - 50 MHz, driven through a kit ``sg13g2_buf_2`` from a source with 50 ps edges
   * - ``clk_out`` load
     - one kit ``sg13g2_buf_8`` and 100 fF
   * - control window
     - ``vctrl`` from 0.45 to 0.85 V

At slow devices with 1.14 V and −40 °C the ring does not start at its low bands, and the
oscillator's band rows fail there (run CR1, ``make crossings``).

Electrical characteristics
--------------------------

The figures come from run N3, a whole CI run (``.ci/run``) in a clean clone of commit b1abfa8
(2026-12-25 18:06 to 18:40 UTC), except the supply step in lock, which comes from run S2 (``make
supply-step`` on the netlists of 9631934, 2026-12-23 20:47 to 21:50 UTC). The min and
max columns give the least and greatest figure of the three corners, and typ gives the figure at
tt. They are simulated figures and not production limits. The limit column gives the limit of the
sign-off row that holds the figure, which is the specification's or one of the project's own, or
a design aim of the architecture where it says so.

Each figure names its source.

* Extracted figures come from the analog top on transistors in ngspice, with the VCO core from
  its extracted layout (fingers merged) and every other block from its schematic with junction
  areas and estimated wire loads. The sign-off command labels these rows "on the schematic".
* Schematic figures come from the block alone, simulated from its schematic with junction areas
  and estimated wire loads.
* Model figures come from the event-driven loop model around the Verilated logic, with parameters
  that the ``model`` bench characterised from the same netlists at the same corner.

.. list-table:: Frequency and tuning
   :header-rows: 1
   :widths: 22 30 8 8 8 7 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - output frequency
     - N × 50 MHz in lock, N = 8 to 16
     - 400
     -
     - 800
     - MHz
     - 400 to 800
     - model (N = 8 and 16), extracted (N = 16)
   * - lowest frequency of band 0
     - ``vctrl`` 0.45 V
     - 202.83
     - 215.42
     - 222.04
     - MHz
     - at most 400
     - extracted
   * - highest frequency of band 63
     - ``vctrl`` 0.85 V
     - 989.06
     - 1101.96
     - 1200.13
     - MHz
     - at least 800
     - extracted
   * - overlap of adjacent bands
     - smallest, as a share of the narrower band
     - 80.03
     - 81.74
     - 82.14
     - \%
     - at least 10
     - extracted
   * - lowest frequency of band 0, mismatch
     - tt, ten fixed-seed samples
     - 208.38
     -
     - 225.75
     - MHz
     - at most 400
     - extracted
   * - highest frequency of band 63, mismatch
     - tt, ten fixed-seed samples
     - 1065.53
     -
     - 1120.81
     - MHz
     - at least 800
     - extracted
   * - overlap of adjacent bands, mismatch
     - tt, ten fixed-seed samples
     - 72.75
     -
     - 82.43
     - \%
     - at least 10
     - extracted
   * - oscillator gain at 800 MHz
     - bands 39, 45 and 34 at tt, ss_hot and ff_cold, over the control window
     - 128.6
     - 158.7 to 169.8
     - 199.4
     - MHz/V
     -
     - extracted
   * - output duty cycle
     - at the band for 800 MHz, 10 mV below its control voltage, ``clk_out`` into one buf_8 and 100 fF
     - 48.12
     - 49.29
     - 50.00
     - \%
     -
     - extracted

.. list-table:: Loop
   :header-rows: 1
   :widths: 22 30 8 8 8 7 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - lock time from cold start
     - from the start of a 100 ns reset through the band search to ``lock``, N = 8 and 16, band
       table shifted by 0 to 0.9 of a band step
     - 55.86
     - 55.86
     - 56.06
     - µs
     -
     - model
   * - phase margin
     - smallest over every band and N, with half a reference period of sampling delay and the
       replica lag
     - 54.74
     - 55.87
     - 55.87
     - °
     - at least 50
     - model
   * - open-loop crossover frequency
     - over every N, at the bands of lowest and highest gain
     - 0.938
     - 1.116 to 1.429
     - 1.656
     - MHz
     -
     - model
   * - phase step settling
     - N = 16, first detector error 1.87 to 1.92 ns, until the error stays inside 200 ps for 20
       cycles
     - 0.758
     - 0.799
     - 0.939
     - µs
     - locks at every corner
     - extracted
   * - static phase error
     - N = 16, magnitude of the mean detector error over 20 cycles of a run from rest, before any
       trim
     - 2.02
     - 16.65
     - 16.65
     - ps
     - at most 150 (stretch)
     - extracted
   * - random jitter
     - N = 16, 800 MHz, integrated from 10 kHz to 25 MHz, an estimate at tt only
     -
     - 8.316
     -
     - ps rms
     - at most 12 (stretch 10)
     - model
   * - reference spur
     - 800 MHz, from the pump bench's control ripple and the measured oscillator gain
     - −58.77
     - −57.65
     - −57.65
     - dBc
     - at most −32
     - extracted
   * - supply power
     - every analog block, locked at 800 MHz
     - 9.8105
     - 10.5131
     - 11.7529
     - mW
     - at most 14 at tt
     - extracted

.. list-table:: Supply and temperature drift
   :header-rows: 1
   :widths: 22 30 8 8 8 7 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - fine range left after drift
     - smallest over every band used at N = 8 to 16, after a 5% supply and 60 °C drift from the
       calibrated point, as a share of the target frequency
     - 1.29
     - 2.09
     - 2.09
     - \%
     - at least 0
     - extracted
   * - supply pushing
     - band for 800 MHz, ``vctrl`` 0.65 V
     - 0.116
     - 0.187
     - 0.538
     - %/%
     -
     - extracted
   * - temperature coefficient
     - band for 800 MHz, ``vctrl`` 0.65 V
     - −0.0216
     - 0.0117
     - 0.0458
     - %/°C
     -
     - extracted
   * - free-running frequency excursion after a supply step
     - core alone, band and ``vctrl`` for 800 MHz, 60 mV in 10 ns out and back, largest within
       60 ns
     - 0.574
     - 0.889
     - 0.889
     - \%
     - at most 1
     - extracted
   * - largest detector error after a supply step in lock
     - N = 16, logic in Icarus, −60 mV in 10 ns
     - 546.6
     - 766.6
     - 948.0
     - ps
     -
     - extracted, run S2
   * - largest detector error after a supply step in lock
     - N = 16, logic in Icarus, +60 mV in 10 ns
     - −652.6
     - −373.2
     - −280.2
     - ps
     -
     - extracted, run S2

In run S2 lock held through each of the six steps, with no bad strobe, no slipped cycle and no
band change. The smallest margin by which ``up`` and ``dn`` stayed clear of a strobe sample was
59 ps (ff_cold, +60 mV). A positive error is a feedback that lags.

.. list-table:: Loss of reference
   :header-rows: 1
   :widths: 22 30 8 8 8 7 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - flag delay
     - first missing reference edge to ``ref_lost``, latest over N = 8 and 16, in lock and in
       ``ACQUIRE``, feedback 1% fast and slow, every alignment
     - 1.232
     - 1.270
     - 1.270
     - reference periods
     - at most 2
     - model
   * - output frequency drift
     - largest deviation from the first missing edge to 10 µs after the flag, with the pump leakage
       of the benches
     - 1.621
     - 2.269
     - 2.844
     - \%
     - at most 5
     - model

.. list-table:: Block figures
   :header-rows: 1
   :widths: 22 30 8 8 8 7 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - pump UP current
     - ``n_code`` 100, ``vctrl`` 0.65 V
     - 55.33
     - 58.62
     - 60.98
     - µA
     -
     - schematic
   * - pump DN current
     - ``n_code`` 100, ``vctrl`` 0.65 V
     - 54.07
     - 57.31
     - 59.63
     - µA
     -
     - schematic
   * - pump UP and DN mismatch
     - over the control window, ``n_code`` 100 and 000
     - 3.020
     - 3.020
     - 3.321
     - \%
     - aim, at most 5
     - schematic
   * - pump leakage into ``vctrl``
     - ``pump_en`` low, largest over the control window
     - 0.046
     - 0.109
     - 12.51
     - nA
     -
     - schematic
   * - detector reset width
     - loaded by the pump and filter
     - 289.8
     - 365.7
     - 429.7
     - ps
     - aim, 250 to 500
     - schematic
   * - replica loop gain
     - least of the bands for 400 and 800 MHz, ``vctrl`` 0.65 V
     - 30.79
     - 44.67
     - 44.67
     - dB
     - at least 35
     - extracted

The replica loop gain misses its limit at ss_hot, where the replica amplifier's output device
leaves saturation on the band for 800 MHz. Every other figure above meets its limit.

.. list-table:: Model against transistors, phase step at N = 16
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
   * - settling time, difference as a share of the transistor figure
     - 0.00
     - 0.00
     - 2.22
     - \%
     - at most 20
   * - peak output phase, difference as a share of the transistor figure
     - 2.88
     - 4.39
     - 4.39
     - \%
     - at most 20

Layout
------

Only the VCO core with its replica bias is drawn. Its area is reported and carries no limit. The
figures below come from runs O1 and O2 (2026-12-25), on the layout of a06a1b6, in which the metal1
slots beside wide parts are closed; the extracted core's frequencies at both band ends equal run
F2's at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size of the drawn VCO core
     - 222.4 × 179.1 µm, 39,837 µm²
     - layout, run O2
   * - DRC
     - no violation in the kit's KLayout deck
     - run O2
   * - space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f), slots inside one shape included
     - no slot below its rule
     - ``make wide-space``, run O1
   * - LVS
     - 118 devices and 24 ports match
     - run O2
   * - wiring capacitance
     - 3002 fF in all
     - extracted layout, run O2

Plots
-----

.. figure:: plots/bands.png

   Tuning of the 64 bands over the control window at tt, ss_hot and ff_cold, with bands 0, 16, 32,
   48 and 63 in colour. The green area marks 400 to 800 MHz. The curves are the band tables that the ``model`` bench printed in run N3,
   taken from the DC tail currents of the extracted core through a map that six transients of
   the extracted core fix (extracted layout).

.. figure:: plots/tuning_tt.png

   Tuning of band 39, the band for 800 MHz at tt, at five control voltages from the ``loop``
   bench's oscillator runs of the extracted core in run N3 (extracted layout).

.. figure:: plots/lock_tt.png

   ``vctrl`` and detector error of the transistor loop at N = 16 and tt after a phase step of
   1.9 ns, run N3 (extracted layout). The green band marks ±200 ps.

.. figure:: plots/agreement_tt.png

   Detector error of the transistor loop and of the model after the same phase step at tt, run N3
   (extracted layout and model).

.. figure:: plots/phase_noise_tt.png

   Phase noise of the locked output at 800 MHz by source at tt, an estimate from the extracted
   core's device noise and sensitivities shaped by the model loop, run N3 (model).

.. figure:: plots/vco_core_layout.png

   The drawn VCO core, from the GDS that the layout scripts of a06a1b6 build (layout).

Limitations
-----------

* The output duty cycle is printed by the ``vco`` bench but held to no row.
* Random jitter is an estimate at tt only, because ngspice has no periodic noise analysis and its
  devices are silent in transient. Divider, detector, reference and supply noise are not
  estimated.
* The loop is closed on transistors at N = 16 only. Cold start through the band search is run in
  the model only, at N = 8 and 16.
* The supply step in lock comes from run S2, on netlists from before the layout scripts were
  reworked, which moved the core's band ends by 0.05%.
* The logic was routed by the kit's OpenROAD flow in run N3 with no route violation, 0.3532 ns of
  setup slack and 0.1013 ns of hold slack, the worst of the slow and fast corners.
* In run CR1 each block's shortest bench ran at the four crossings. At ss, 1.14 V, −40 °C the ring
  does not start at its low bands, and the ``core``, ``vco``, ``pump`` and ``model`` benches fail.
  At ff, 1.14 V, 125 °C the ``vco`` bench misses the supply-step row and three replica rows. The
  ``loop`` bench was not run at the crossings.
* Lock never fell in the supply steps of run S2, so a return from ``TRACK`` to ``LOCKED`` has not
  been exercised on transistors.
* The DRC of the drawn core runs no antenna rules.
* Only the VCO core is drawn. Every other block is simulated from its schematic with estimated wire
  loads, and the area covers the core alone.

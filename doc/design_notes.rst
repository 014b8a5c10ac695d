Design notes
============

Each entry records a design failure met while the loop was built and redesigned, with its cause
and its fix. Figures are from schematic simulations with junction areas and estimated wire loads
at the typical corner unless a corner is named, from the loop model where the entry says so, or
from the extracted core where the entry says so. Each
entry names the bench or run that gave its figures, and the runs named by a letter are those of
the README's results or of the table at the end of these notes. Development runs name their commit
where it is known. Their decks are not kept in the repository, so those figures cannot be rerun
as they stand.

Bring-up order
--------------

The loop was first closed at tt on the behavioural blocks in ``spice/behavioural/`` (``make
behavioural``), which locked at 800 MHz with a worst error of 9 ps over the last 20 cycles. The
``loop`` bench at tt then locked in three further steps. With the ring, its references, the
buffer and the dividers on transistors, the behavioural detector and pump and a filter of ideal
elements, it locked with a static error of 7.7 ps. With the transistor filter added it locked in
0.76 µs with 4.7 ps. With the transistor detector and pump it locked as in run L0.

Ring stage would not start with the planned replica
---------------------------------------------------

The first stage held its low level at ``v_low`` with a half-cell replica: the main device fully on,
the cross-coupled device off and the full tail current in the load. With that bias no ring started
at any tail current from 100 to 800 µA, and at the balanced point all outputs sat near 1.07 V.

The load is in triode at the crossing, where each side carries half the current at about a
quarter of the swing, so its conductance there is more than twice the average. The cross-coupled
pair is off at a 0.13 V drop. The stage gain at balance was therefore about 1.8, below the 2 that a
three-stage ring needs, and the crossed auxiliary pair raises that need further.

The replica is now a whole stage with its inputs and outputs tied together and held at ``v_low``
(0.625·VDD). The swing loop then sets the balanced level of the ring, which turns the
cross-coupled pair on at the crossing. The first cut started at every corner with a single-ended
swing of about 0.3 to 1.15 V.

Auxiliary pair polarity
-----------------------

With the auxiliary inputs taken uncrossed from the stage two back they add loop gain but slow the
ring, and with a ratio near one the ring latches. Crossed, they lead the main input by 60° and
speed the ring up, but need more gain from the main pair. The crossed connection is used, with the
auxiliary pair at one fifth of the main pair.

Output buffer input pair
------------------------

A PMOS input pair on the ring outputs has only about 0.45 V of gate drive at the low level and
would need more than 60 µm per side to reach 1 GHz. The pseudo-NMOS stage uses an NMOS input pair
with a PMOS mirror instead.

Band range of the first cut
---------------------------

In the first cut band 0 with ``vctrl`` at 0.45 V (about 165 µA a tail) did not start at tt in a
40 ns run, while it ran at 0.85 V, and at ff_cold the lowest band ran at 416 MHz, so ``vco_low``
and a lock at N = 8 failed there. The highest band reached only 873 MHz at ss_hot. The redesigned
DAC has a base of 6 units, and the ring has lost its 24 fF cap_cmim loads, so the same frequency
comes from less current. Every band now oscillates at 0.45 V, and run V gives a lowest
band of 274, 261 and 233 MHz and a highest of 1297, 1204 and 1361 MHz at tt, ss_hot and ff_cold.

Fine gain at ss_hot
-------------------

The fine device and the band DAC shared one PMOS diode. At ss_hot the top bands pulled that node
to 0.37 V while the fine source sat at 0.33 V, so the fine device ran in triode near the top of the
window, and the first cut's preset band gained 56 MHz/V at 0.45 V but 28.5 MHz/V at 0.85 V. The
tails, at 0.27 V against a 0.6 V diode, also lost 20% of their current at the top bands. The fine
device now has its own PMOS mirror into ``vbn``, the DAC's diode is 80 µm wide, and the tails are
96u/1u with a 48u/1u diode. Run V gives local gains of 124 to 186, 108 to 159 and 140 to 217 MHz/V
over five bands and the band for 800 MHz at tt, ss_hot and ff_cold.

Supply and temperature drift
----------------------------

With ``i_ref`` = (VDD − ``v_low``)/R the ring moved 0.69 %/% with the supply, because the current
followed the supply while the swing did not (development run at df446b6, tt, band 28). ``i_ref``
is now a PMOS diode's Vsg across an rppd, which gave 0.10 %/%. A copy of the fine device on a fixed
gate, whose current is taken out of ``vbn``, cancels the fine device's own Vgs drift of about
1 mV/°C, which had shifted ``vctrl`` by 72 mV over 60 °C (004fabb).

At ff_cold the shared op-amp that forced the Vsg could not pull its output down to ``vbn_ref``
with its inputs at 0.82 V. Its output device was in triode, which left 30 to 110 mV of offset and
moved ``i_ref`` by 1.7 %/%. The swing reference now has an amplifier of its own with narrow, long
inputs (3166833).

Run V gives a pushing of −0.10, −0.11 and 0.16 %/% and a temperature coefficient of 0.005, −0.038
and 0.065 %/°C at the band for 800 MHz, and a drift margin of 1.69, 0.98 and −0.55% at tt, ss_hot
and ff_cold. ff_cold still fails, at 700 MHz after a drift to 1.26 V and 20 °C, because the ring
itself speeds up as it warms from −40 °C (0.07 %/°C with an ideal ``i_ref`` in a development
run). Band tracking in lock or a temperature coefficient of ``i_ref`` set against the ring at cold
are the remaining remedies, and neither is built.

Replica loop compensation
-------------------------

With 0.6 pF on ``vbp`` the replica loop had 54 to 59° of margin at band 0. 1.3 pF gives 63 to 71°
at every corner with a unity gain of 56 to 111 MHz (development AC runs at 3166833). An AC run
around the whole oscillating core showed a right-half-plane pole that is not there, so the loop is
broken at the op-amp input with the references held at their operating point. The frequency
answers a 10 mV step of ``vctrl`` with a lag of 6.0, 8.1 and 5.2 ns at tt, ss_hot and ff_cold
(run K), longer than the small-signal loop suggests, because the control path also runs through
the fine device's mirror and about 3.7 pF of tail gates on ``vbn``.

Parking ``vctrl`` moved ``v_low``
---------------------------------

``v_mid`` was a tap of the divider that makes ``v_low``. Parking the filter from 0 V moved ``v_low``
by 482 mV and pulled ``v_mid`` itself down to 0.52 V. ``v_mid`` now has an rppd divider of its own
(6 kΩ Thevenin), and ``v_low`` does not move (development run at 3166833, tt). The park from 0 V
takes about 4 µs to come within 7 mV of ``v_mid``, with a time constant of about 0.85 µs set by the
filter, the hold switch and the divider, which is longer than the 1.28 µs of ``SETTLE``.

``SETTLE`` therefore lasts 384 reference cycles (7.68 µs), and every search starts there. A loss of
lock and a new N used to go straight to ``SEARCH`` with only 12 cycles before the first count,
although ``vctrl`` can then be anywhere from 0 to 1.2 V. The rule is that the park's residual at
the start of the first count must move the oscillator by less than a tenth of the smallest band
step, well inside the quarter step that would upset a search decision. With the smallest step of
13.9 MHz (ss_hot, bands 16 to 48, run L1) and the highest fine gain at ss_hot of 161 MHz/V (run V),
at most 8.6 mV of a 0.65 V park may be left, which takes 4.3 time constants. The first count begins
396 cycles (7.92 µs) after ``SETTLE`` is entered, 6.3 time constants at ss_hot (1.26 µs, run K),
and the rule still holds with a time constant of 1.83 µs. With 64 cycles about 0.19 V was left
there, more than two band steps. The filter's own R and C1 put a floor of about 0.42 µs under the
park, so a stiffer ``v_mid`` alone could not have brought it inside the old wait. In the model's
cold starts from a discharged filter ``vctrl`` is 0.02, 1.07 and 0.00 mV below ``v_mid`` when the
first count begins at tt, ss_hot and ff_cold, and every start at N = 8 and 16 locks 55.86 µs from
power-up (model, ``signoff sim signoff/velring.toml model`` at 7969a67, each corner). The logic
bench's cold starts lock 55.8 µs after the enable write instead of 49.4 µs. Its park cases, with a
time constant of 1.6 µs from 0 V, from 1.2 V and from a lock at 0.89 V followed by a new N, leave
0.17 to 0.40 MHz at 100 MHz/V against a 17 MHz step (RTL and model, ``logic`` bench at 7969a67).
The same cases around the ideal loop with the RTL of e94a95a left 18.8 to 22.2 MHz, though each
still locked on its band because the 256-cycle count averages the error (development run).

Oscillator bench
----------------

A transient of 64 bands at both window ends does not fit the ``vco`` bench's four CPU minutes,
because one step of the core costs 4 to 6 ms and the bias and replica take about 25 ns to settle
after a band step. The bench therefore sweeps the band code in DC at 0.45 to 0.85 V and reads the
ring's tail current as the drain current of the ``vbn`` diode. The frequency depends on that
current alone, so six transient anchors spread in equal current ratios from band 0 at 0.45 V to
band 63 at 0.85 V give a monotone map from current to frequency, and every band is read through
it. ``low_mhz`` and ``high_mhz`` are anchors themselves, and five transient points of the band for
800 MHz check the map at each corner (at tt, 140.9 to 146.2 MHz/V from the map against 141.9 to
151.4 MHz/V in transient, run V). The current was chosen over ``v(vbn)`` because ``v(vbn)`` of one
band fell by 25 to 35 mV in a drift run at 1.14 V and 87 °C, while the tail current is what every
tail mirrors. At 3166833 the frequency still moves by up to 1.2% 25 ns after a step between
anchors, so anchor errors of a few tenths of a percent remain in the map.

Loop filter from the measured gain
----------------------------------

The filter is sized from the measured gain of the redesigned oscillator, not from the plan's
nominal 100 MHz/V. The ``loop`` bench's oscillator runs at tt find band 28 for 800 MHz at 0.68 V,
with a local gain of 141 to 149 MHz/V across the window and 146 MHz/V at the lock point. The pump
gives 60.15 µA up and 59.97 µA down at M = 8 with ``vctrl`` at 0.65 V (the model's pump
characterisation, ``benches/model_pump.sp``, at tt), so the filter is sized for Icp = 60.1 µA.
With N = 16, the zero at 375 kHz and the pole at 6.0 MHz (16 apart), the open-loop gain

    G(s) = Icp·Kvco·(1 + s/ωz) / (N·s²·Ct·(1 + s/ωp))

has unit magnitude at 1.2 MHz, 0.8 of the geometric mean of the zero and the pole, for a total
capacitance Ct = Icp·Kvco·√(1 + (fc/fz)²) / (N·ωc²·√(1 + (fc/fp)²)) = 31.7 pF. Then
C2 = Ct·ωz/ωp = 1.98 pF, C1 = 29.7 pF and R = 1/(ωz·C1) = 14.3 kΩ. The phase margin is
atan(1.2/0.375) − atan(1.2/6.0) = 72.6° − 11.3° = 61.3°, less 4.3° for the detector's half-period
delay at 50 MHz, so 57°. Icp·R is 0.86 V rather than the plan's 1.25 V, because the product
Icp·R·Kvco sets the crossover and the oscillator gains 146 MHz/V instead of 100 MHz/V. Over the
preset band's range at tt (0.97 to 1.01 of the value used) the crossover moves by under 3% and the
margin by under 0.1°. At ss_hot the preset band gains about 121 to 129 MHz/V, which puts the
crossover near 1.0 MHz with a margin of about 56°. The margin stays at or above 53° between 0.55
and 1.8 times the gain.

The rppd resistor is 55.3 µm long at 1 µm width (14.28 kΩ at tt in a run of the part alone). C1 is
four cap_cmim squares of 70.3 µm (7.42 pF each). C2 is a 35.8 µm cap_cmim of 1.93 pF, because the
gates, drains and wiring on ``vctrl`` add an estimated 60 fF. The model's filter characterisation
fits R = 14.27 kΩ, C1 = 29.71 pF and C2 = 2.02 pF with the loads of the top at tt.

This calculation holds for N = 16 at the band for 800 MHz and leaves out the replica lag. The
``model`` bench takes every band at every N with the measured lag, and gave 49.5° at tt, 47.9° at
ss_hot and 50.1° at ff_cold with this filter (run M2), worst at N = 8 (see "Phase margin of the
model below 50°").
The quieter ring gains 190 to 330 MHz/V over the bands used at the three corners (``vco`` bench,
development runs of the D7 core), so the filter was sized again, for 210 MHz/V, near the geometric
middle of that range, with the same pump, zero, pole and crossover. Ct scales with the gain to
31.7 pF × 210/146 = 45.6 pF. Then C2 = Ct/16 = 2.85 pF, of which about 0.2 pF is the wiring and
gates on ``vctrl`` with the larger fine device, so the cap_cmim is 2.65 pF (41.9 µm). C1 = 42.8 pF
is four squares of 84.4 µm, and R = 1/(2π·375 kHz·42.8 pF) = 9.9 kΩ, 38.5 µm of 1 µm rppd. The
gains then lie between 0.65 and 1.57 times the design gain, inside the 0.55 to 1.8 that keeps the
margin above 50°, and the ``model`` bench gives 55.0, 55.1 and 54.2° at tt, ss_hot and ff_cold (run X).

With the device capacitance kept in the extraction (see "Fingers of the extracted devices"), the
band for 800 MHz at ss_hot moved up to band 46, whose transient gain of 125 to 134 MHz/V is 0.6
of 210. The transistor loop then overshot to −422 ps and was still 138 ps off when its run ended at
1.6 µs. The gains used on that netlist run from about 120 MHz/V (ss_hot, 800 MHz) to about
290 MHz/V (ff_cold, 400 MHz), so the filter was sized once more, for 175 MHz/V. Ct is
45.6 pF × 175/210 = 38.0 pF, C2 = Ct/16 = 2.38 pF less 0.2 pF of wiring, a 38 µm cap_cmim of
2.18 pF, C1 = 35.6 pF in four squares of 77 µm, and R = 1/(2π·375 kHz·35.6 pF) = 11.9 kΩ, 46.3 µm
of 1 µm rppd. The gains used then lie between 0.70 and 1.66 times the design gain.


Filter fit with the loads of the top
------------------------------------

The model's filter parameters were first fitted to the admittance of ``vctrl`` in the whole top.
At ss_hot the pump's off cascodes and the fine device add about 0.16 pF behind about 370 kΩ to
``vctrl``, so the four-element fit departed 6.5% from the samples, moved R by 5%, and the
characterisation failed. R, C1 and C2 are now fitted to the filter alone, and C2 takes the
capacitance that the rest of the top adds at the 1.2 MHz crossover.

Replica lag and its record
--------------------------

The lag from ``vctrl`` to frequency is fitted as a first-order response on the clock's edge times
after a 10 mV step. With a record of 30 ns after the step the fit gave 12 to 16 ns at tt and failed
at ss_hot, because the lag was longer than the record. The model's characterisation now records
100 ns, which gave 6.0, 8.1 and 5.2 ns at tt, ss_hot and ff_cold (run K). The ``vco`` bench fits
its ``lag_ns`` through the same code on the same record, and run M1 used the shorter one.

Detector reset width
--------------------

The first detector held ``up`` and ``dn`` together for 770 ps at tt, and the width at ss_hot was
1.9 times that at ff_cold, so no single delay fitted the 250 to 500 ps window. Gate delays with
5 fF of wire on every net made up most of the reset loop. The output drivers were taken off the
loop, the NAND and inverter were replaced by a NOR of the active-low states, and an rhigh resistor
into a small cap_cmim now sets most of the delay. With rppd the RC delay still moved too much over
corners, and rhigh, whose negative temperature coefficient offsets its slow corner, brought the
ss_hot to ff_cold ratio of the RC part from 1.45 to 1.24. Loaded by the present pump, the ``pump``
bench gives 376 ps at tt, 447 ps at ss_hot and 300 ps at ff_cold (run P).

Detector complement skew
------------------------

Taking ``upb`` through a pass gate while ``up`` went through an inverter left 48 ps between the
two, enough to turn a pump unit's switch and its clamp on together. A weak cross-coupled pair
between the two drive nodes and resized pre-drivers bring the skew to 5.5 to 7.1 ps at every
corner (run P).

Detector start-up state in its bench
------------------------------------

The detector can power up with ``dn`` set. With both inputs at the same frequency it then reads a
2 ns lag as an 18 ns lead for the whole run. The detector bench of the first cut therefore gave
the reference one edge of its own before the feedback started.

Pump unit current and matching
------------------------------

The first pump used 1u/1u NMOS units with their drains on ``vctrl`` and PMOS units on a local
mirror, each unit with its own source switch and clamp. Its charge bench gave 50.4 µA instead of
60 µA at tt, because the narrow DN switch and a unit drain at 0.65 V against the reference's 0.75 V
both cut the unit current. UP and DN differed by 7.6% at tt and 9.8% at ss_hot across 0.45 to
0.85 V, since the DN unit current rose about 10% over the window and the PMOS unit fell 3 to 5%.
A stacked DN unit improved the match but its unclamped middle node drifted from cycle to cycle.

Each unit now has a cascode biased from the pump's own diodes, and each side has one shared source
node with one switch and one clamp to the opposite rail, which cuts the switched capacitance. The
NMOS unit is 1.35u/1u so that it carries 7.5 µA at its lower drain voltage behind its group
enable. The ``pump`` bench gives 58.1 µA up and 57.9 µA down at tt and a worst mismatch of 2.2% at
any corner (run P).

Turning the pump on starved the band DAC
----------------------------------------

The first pump switched its unit gates. While it was off, ``pump_en`` pulled ``vbn_on`` and the
enabled ``m`` groups to ground, 4.8 pF of gates and decoupling. Raising ``pump_en`` shared that
charge with ``vbn_ref``, which fell from 0.46 to 0.27 V, and the ring at 800 MHz stalled for about
20 ns. The ``pump`` bench's enable run reproduces it with the first pump at tt (band 28, ``vctrl``
at 0.679 V): a 204 mV dip on ``vbn_ref`` and a period nearly thirteen times the normal one.

The unit gates now stay biased at all times. They sit on ``vbn_ref`` through a 20 kΩ rppd with
6.6 pF of cap_cmim, and the PMOS gates on the pump's own mirror. ``pump_en`` and ``m[2:0]`` switch
a static enable in the sources of each group of units instead, so nothing that the logic switches
loads ``vbn_ref``. The same run gives a dip of at most 0.002 mV and a largest period change of 0.3
to 0.6% at every corner, most of it the ring's own settling after its start (run P). The pump's
bias branches now draw about 30 µA whether ``pump_en`` is high or not.

Pump group enables
------------------

The group enables first went between the shared source node and each group, 2 µm of NMOS and
5.6 µm of PMOS a unit. Their diffusion on the switched nodes stretched the DN pulse, and the
detector and pump then gave −5.3 fC a cycle at tt instead of −1.2 fC with the first pump
(development runs of the bench's charge deck at 0.65 V). Enables of the source switch's own width
a unit, a wider DN clamp (8 µm) and a narrower UP clamp (0.7 µm), with the dummies following, bring
the lock point to −0.73, 0.26 and −0.52 fC at tt, ss_hot and ff_cold (run P). The NMOS units grew
from 1.24 to 1.35 µm to make up the enables' drop, which had cut the current to 55 µA at tt, and
the mirror branches carry copies of the enables.

A disabled group's sources float. Held at their gate bias or at the rail, the UP units leaked up
to 131 nA out of ``vctrl`` at 0.85 V at ss_hot (development runs of the held-current deck).
Floating, the pump leaks at most 12.5 nA with ``pump_en`` low at ss_hot (run P).

Pump charge at ss_hot
---------------------

Between pulses the UP units' sources used to sit at ground with their gates at about 0.64 V at
ss_hot. With ``vctrl`` at 0.85 V an off unit then conducted in reverse from ``vctrl`` (133 nA for
eight units), and the charge a cycle was −3.32 fC there, against 0.26 fC at the lock point and
1.24 fC at 0.45 V (run P). No fixed parking level stops this, because an off unit conducts from
whichever of its source and ``vctrl`` is higher while its gate stays on ``vbp``.

The off UP sources are therefore parked on ``max(vctrl, v_mid)``. A five-transistor follower with
two inputs in parallel, fed with 15 µA from ``vbn_unit``, drives the ``park`` node and its 2 pF
cap_cmim, and a 10 µm PMOS clamp on ``up`` pulls ``up_s`` down to it beside the 0.7 µm NMOS clamp.
The source swing now sets when the units turn on and off, and the floor at ``v_mid`` keeps it
constant over the lower half of the window. The park clamp ends the UP pulse sooner, and a UP
switch of 20 µm in place of 15.4 µm and a DN clamp of 4 µm in place of 8 µm bring the charge back
to the middle of the band at every corner. The follower sits 12 mV below ``vctrl`` at 0.85 V at
ss_hot, where 31 nA still leaks. The DN sources stay parked at ``vdd``, because the DN units leak
at most 23 nA, at 0.45 V at ss_hot.

The ``pump`` bench at commit ad248fb (schematic) gives:

=============================================  ====================  ==================  ====================
figure                                         tt                    ss_hot              ff_cold
=============================================  ====================  ==================  ====================
net charge at 0.45 V, lock, 0.85 V (fC)        −0.77, −0.71, 0.08    0.65, 0.23, 0.89    −0.86, −0.94, −0.30
``leak_enabled_na``                            0.45                  31.2                0.03
``mismatch_pct``                               3.02                  3.34                3.05
``skew_ps``                                    8.5                   11.6                6.3
``spur_dbc``                                   −57.56                −58.89              −58.53
``vbn_ref_dip_mv``                             0.001                 0.000               0.002
``period_change_pct``                          0.57                  0.31                0.48
CPU time (s)                                   48.0                  47.0                53.8
=============================================  ====================  ==================  ====================

The wider UP switch raised the UP current by about 2%, so the worst mismatch grew from 2.2% to
3.3%. The charge has about 0.06 fC to spare at the ff_cold lock point and 0.11 fC at 0.85 V at
ss_hot.

A longer UP cascode (1 µm) left the leakage at 132 nA, because the unit, not the cascode, limits
it. A UP unit of twice the width halved the leakage, but its larger middle and source nodes moved
the locked charge to about −5 fC at every corner. An ideal follower on the far ends of both clamps
cut the leakage to about 10 nA, but with both source swings following ``vctrl`` the charge ran from
−3.0 fC at 0.45 V to 2.9 fC at 0.85 V at ss_hot. A follower with 4 µm/1 µm PMOS loads sat 43 mV
below ``vctrl`` at 0.85 V and left 91 nA. A dummy of the park clamp on ``upb`` balanced the
detector's loads but moved the charge by about −0.8 fC at ss_hot and ff_cold and −0.4 fC at tt,
which left tt and ff_cold at −1.6 fC (``pump`` bench at commit cada2c7). Widening the UP switch
alone moved ss_hot about 1.2 times as far as tt and three times as far as ff_cold, and the PMOS and
DN clamps moved ss_hot about twice as far as tt, so only the three together centre the corners.
Except where a commit is named, these figures come from development runs of the bench's charge
and held-current decks.

Pump charge needs three cycles
------------------------------

In a development run of the charge deck at 0.45 V and tt the second cycle after the start read
−2.15 fC where the third read 0.19 fC, so the ``pump`` bench reads the third cycle.

Length of the pump bench
------------------------

The ``pump`` bench first took 157 s of CPU at ff_cold against its two minutes. Shorter coarse
oscillator runs, the chosen band's side points in one run, three charge points, a 110 ns spur run
at 100 ps steps and a 44 ns enable run bring it to 83 to 98 s (run P). Its first band estimate,
from bands 16 and 48, aimed one band high at every corner, because the bands bend upwards, and
cost a correction run. Bands 24 and 40 are used instead.

Early feedback edge at the top of the range
-------------------------------------------

``fb_early`` takes ``tcb`` on the falling edge of the ÷2 output, half a ÷2 period after the counter
changes. At ss_hot the clock buffer, the counter's clock-to-q and the NAND3 of the terminal count
take about 0.7 ns, so the early edge is lost above about 1.45 GHz, while the strobe holds to 1.5 GHz
and the count to 1.6 GHz (development runs of the ``divider`` bench's top-frequency case). The
logic uses ``fb_early`` only in ``ACQUIRE`` and ``LOCKED``, at the lock frequency, and the highest
band at ss_hot is 1204 MHz (run V), so the ÷M is left as it is. Should the highest band at ss_hot
rise above 1.4 GHz, the clock buffer and the flops of the ÷M must be made faster, because the
strobe fails only about 5% above the early edge.

Divider bench
-------------

The first divider bench of five chains took 144 s at tt against its two minutes, at about 13 ms a
time point. The steps were set by the truncation error at the edges rather than by the step limit,
so the bench now runs one chain with a step limit of a 25th of the input period (leads and delays
moved by under 2 ps against a 50th), the DAC lumped into two mirror devices, and one steady period
a code, which takes 68 to 71 s (run D). Every period is counted on its own, so that a +1 and −1
pair cannot cancel. The ÷2 starts high, so its first falling edge gives an early edge before the
first ``fb_clk`` edge, and edges are therefore checked in windows between consecutive ``fb_clk``
edges. The first ``fb_clk`` edge comes 4.5 ns into the run at ss_hot against 2.9 ns at tt, so the
run allows 6 ns for it, and the last strobe window ends at the next ``fb_clk`` edge.

Detector state at the start of the loop bench
---------------------------------------------

The first transistor loop run drove ``vctrl`` from 0.61 V to 1.02 V before the first reference
edge. The detector came out of the operating point with ``up`` set, and the pump ran for the
whole 17 ns before the first edge. The loop bench now starts the detector cleared and armed by
initial conditions, as it does the divider.

The start state names nodes inside the divider's flip-flops and the detector, so a renamed node
would be dropped by ngspice with only a warning. The loop bench fails when the log reports an
initial condition on a missing node, or when a node of the deck's ``.ic`` lines is absent from the
initial transient solution. The top's new ``fb_early`` port also broke the old deck, which
instanced 20 ports, and the deck now loads ``fb_early`` with a kit buffer.

Phase step of the loop bench
----------------------------

With the detector cleared at the start, the tt loop run L0 measured a first detector error of
1.900 ns. The same bench on the same netlist with ``--first-error-ns 1 --stop-us 1.2``, which
places the reference 1 ns later and stops early, measured 0.900 ns, so the error moved by exactly
the 1 ns shift. That run also locked (inside 200 ps from 0.22 µs, 1196 s of CPU). An earlier pair
of runs with the first pump gave 1.900 and 0.900 ns as well.

Transient failure at ss_hot
---------------------------

One ss_hot loop run of the first cut stopped at 1.017 µs with a time step too small at the branch
of the bench's logic supply, 0.4 µs after a reference edge. The bench supply of the tie cells and
load buffers was then given 1 Ω of series resistance and 10 pF of decoupling, and the rerun went
through. The cause was not found. A later ss_hot run of the same netlists from ``benches/loop.sp``
with that supply straight on an ideal source ran to 1.8 µs without a failure, so the failure could
not be reproduced. The 1 Ω and 10 pF stay in the deck, since they model a decoupled bench supply
and cost no measurable time. The rerun wrote several points whose times were equal to the eight
digits of ``wrdata``'s default, and the loop bench's reader stops on a time that does not
increase, so the decks write 15 digits.

Slow settling at ss_hot
-----------------------

In the first cut the preset band at ss_hot (52) had a local gain of only 28.5 to 56.6 MHz/V, and
the first pump gave 41 µA there, so the loop gain was about a third of its value at tt. The error
crossed zero at 0.6 µs, undershot to −474 ps and was still at −74 ps after 2 µs. With the cascoded
pump (53 µA at ss_hot) the first cut settled inside 200 ps at 1.42 µs there (run L0). With the
redesigned fine path the ss_hot preset band gains 120.6 to 129.4 MHz/V, and the loop settles
inside 200 ps at 0.998 µs (run L1, netlists of 03995a7).

Length of the loop bench
------------------------

A transient step of the whole analog top costs 18 to 26 ms of CPU, 91% of it in the device
models (3.8 Newton iterations a step on 2098 equations). KLU and a larger current tolerance
changed neither the iteration count nor the time, and with a 20 ps limit every step sat at the
limit, so the step count is set by the largest step. ``benches/loop.sp`` takes 25 ps, which is 50
steps a cycle at 800 MHz and moved the first feedback edge by 6.6 ps in 18.8 ns against 20 ps.
The run stops in 50 ns pieces once the last 20 reference edges have each found a
feedback edge within 200 ps, and the bench then judges lock again from the written edges. The
run ends at settling plus 20 cycles, so its last 20 cycles still carry the slow tail of the filter
zero after the step's undershoot. Their mean was −83 ps at 1.3 µs against 27 ps over 2.6 to 3 µs
on the first-cut netlists, and 82 to 131 ps on later netlists (run L1), which is why
``phase_error_ps`` is now read from a run at rest (next entry). The bench took 27 to 28 CPU
minutes a corner on a loaded machine (run L1), over its 20, because settling inside 200 ps takes
0.8 to 1.0 µs after an undershoot of about 0.37 ns and the 20 held cycles add 0.4 µs.

The oscillator runs of the bench simulate the ring, its references, the output buffer and the ÷2
alone, 30 ns a point with the frequency taken over the second half, about 95 s for the band search
and the five-point curve of the preset band. They give the same band, control voltage and gains
as the whole top did.

Static phase error from rest
----------------------------

The ``loop`` bench reads ``phase_error_ps`` from a second transistor run that starts at rest.
Once the step run has held lock, the mean of ``vctrl`` over its last 20 reference cycles is put on
both filter capacitors (``vctrl`` and ``xtop.xfilter.zero``) in the same preset band, and the
band line (``xtop.vbn``, the tails' side of the band line filter) starts where the step run left
it, less the kick that the ring's start gives it. Placement runs at that voltage with the reference
held off find the kick and the first feedback edge, and the reference source is placed so that
the buffered reference edge falls on it. The kit buffer's delay is taken
from the step run, between its reference source and its first ``ref_clk`` edge (101 ps at tt).
The run lasts 40 reference cycles at the step run's 25 ps limit. The first 20 are left to settle,
and ``phase_error_ps`` is the magnitude of the mean detector error over the last 20. Each of those
20 must lie within 200 ps and every cycle must have its detector sample, otherwise the bench
prints no figure and exits with 1. The step run's mean over its own last 20 cycles is printed as
a line of the log, and its lock, power and agreement figures are read as before. A supply step run
(``LOOP_SUPPLY_STEP_MV``) leaves the run from rest out, says so in its log and prints no
``phase_error_ps``.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - run from rest, schematic (run T3, commit 4fbc6f1)
     - tt
     - ss_hot
     - ff_cold
   * - settled ``vctrl`` from the step run, and at the end of the run from rest (V)
     - 0.6284, 0.6281
     - 0.6422, 0.6398
     - 0.6752, 0.6754
   * - first feedback edge (ns), first detector error (ps)
     - 20.365, 0.9
     - 20.680, −0.1
     - 18.645, −0.8
   * - mean detector error over the measured cycles (ps)
     - −18.87
     - −73.84
     - −8.54
   * - the same over their earlier and later halves (ps)
     - −19.83, −17.91
     - −93.17, −54.50
     - −2.71, −14.38
   * - largest measured error (ps)
     - −20.4
     - −111.7
     - −16.9
   * - ``phase_error_ps``
     - 18.87
     - 73.84
     - 8.54
   * - step run's mean error over its last 20 cycles (ps)
     - −103.5
     - −109.5
     - −80.4
   * - CPU of the placement and the run from rest, and of the whole bench (s)
     - 475, 1253
     - 476, 1216
     - 501, 1304

The halves of the measured cycles are computed from the detector errors that run T3 wrote, and
the bench has printed them since commit 5cd6898. The error is negative at every corner, so the
feedback edge leads the reference. At tt it moves by 1.9 ps between the halves. The figure
moved from 19.33 to 18.87 ps at tt between runs T1 and T2, whose decks differ only in the drivers
of the static codes (below), which gives an idea of its numerical spread.

At ss_hot the run of T3 did not start at rest. The error fell from −0.1 ps to −128.4 ps by the
14th cycle and was still rising by about 3 ps a cycle at the end, while ``vctrl`` fell by 2.4 mV.
The ring's start from its operating point kicks the band line, and the kick stays on it for the
filter's 12 µs, so a run from rest that starts the line from its operating point gives the kick
anew and does not start in the step run's state.

The run from rest therefore starts the band line where the step run left it (the mean of
``xtop.vbn`` over the step run's last 20 cycles) less the kick. A first placement starts the line
at the step run's value and finds the kick, a second starts it lower by that kick, and a third
corrects the start by a secant step when the second lands more than 0.01 mV off. Every placement
is printed, and a line that still misses by more than 0.1 mV fails the run. The bench prints the
line over both halves of the measured cycles with its drift, and the static error of both runs:
the step run's mean over its last 20 cycles with its ``vctrl`` and band line, and the run from
rest's mean with its two halves.

Runs L3 and L4 (``signoff sim signoff/velring.toml loop --corner tt --samples 0``, extracted core,
commits 11a2e93 and 115210f) and two development reruns of L3's run from rest alone, with the
band line start edited by hand, give the table below at tt. The ring's start raises the line by
0.94 mV. The line moves the frequency by about 8 GHz/V through the replica loop, since 0.13 mV of
line between two starts moved the ``vctrl`` that the run from rest settled towards by about 7 mV
at 155 MHz/V, so the start must hold the line to about 0.01 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - run from rest at tt
     - line from its operating point (rerun)
     - one correction (L3)
     - two corrections (L4)
     - start by hand (rerun)
   * - band line over the measured part, step run 0.32003 V (V)
     - 0.32010
     - 0.31997
     - 0.32000
     - 0.32003
   * - ``vctrl`` from 0.6707 V to (V)
     - 0.6695
     - 0.6765
     - 0.6744
     - 0.6734
   * - mean detector error over the measured cycles, and over their halves (ps)
     - −26.72 (−37.73, −15.71)
     - 61.41 (76.14, 46.68)
     - 32.14 (39.14, 25.15)
     - 23.08 (26.51, 19.66)

The step run's mean error over its last 20 cycles is −75.73 ps. No start of the line brings the run
from rest to rest at tt. With the line matched to 0.01 mV the error still moves by 7 to 14 ps
between the halves and ``vctrl`` rises by 2.7 to 3.7 mV, for two reasons. The kicked line decays
towards its operating point through both runs (−0.06 mV/µs, which is 0.5 MHz/µs), and the loop
follows that ramp with a phase error of its own. The step run's mean ``vctrl`` over its last 20
cycles also lies 1.8 mV below its zero capacitor, because the step's tail still drives the pump.
In L4 the three placements and the run from rest took 404 s of the bench's 1293 s of CPU, within
its 40 minutes.

A development variant that started the line below its operating point by the kick in the step run
as well, so that the line held still, moved the ring 1% slow against the oscillator runs, which
start with the kick. The step run then settled 48 mV higher in ``vctrl``, the run from rest read
−102.19 ps, and the model's agreement could not be measured, so it was not kept.

At ss_hot the step run of L3's code (the same command with ``--corner ss_hot``) did not settle
inside 200 ps within its 1.6 µs. The error returned from −422 ps at 0.78 µs to −142 ps at 1.6 µs, so the bench printed
``locked = 0`` and no run from rest was made. The ss_hot figure is therefore not measured with the
new start.

The run from rest adds about 0.8 µs of the whole top to a bench that already took 727 to 786 s
(run X), so the bench was made cheaper by the measures below. The figures are at tt, and CPU
counts on this machine moved by up to 38% between runs of identical work (the oscillator runs
took 45.2 s in run T0, 62.5 s in T1 and 54.2 s in T2), so only large or repeated differences are
read as gains.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - attempt
     - cost and effect
     - kept
   * - run from rest at the 25 ps limit (run T1)
     - 448 s for its placement and the run, ``phase_error_ps`` 19.33 ps, whole bench 1193 s
     - yes
   * - run from rest at a 50 ps limit (runs E, on the decks of run T0)
     - 369 s against 422 s for the same run at 25 ps, because each 50 ps step cost 19.5 ms of
       CPU against 12.9 ms. The ring ran about 1% slow at that step (first feedback edge
       214 ps later in 20 ns), so ``vctrl`` climbed from 0.628 to 0.647 V and the error rose to
       469 ps instead of settling near −19 ps.
     - no
   * - limits of 15, 20 and 30 ps on the 30 ns placement run
     - 6805, 5555 and 4324 transient iterations against 4810 at 25 ps, with the first feedback
       edge at 20.310, 20.334 and 20.400 ns against 20.365 ns. 25 ps stays, at 50 steps a cycle.
     - no
   * - KLU in ``benches/loop.sp``
     - the same iterations and edges (−19.34 against −19.31 ps from rest, runs E), and the
       median of five interleaved placement runs 20.6 s against 25.1 s (transient 15.2 against
       16.7 s, operating point and set-up 3.8 against 7.0 s)
     - yes
   * - KLU in the oscillator runs
     - no gain in three interleaved pairs, and the written frequencies changed
     - no
   * - wider tolerances on the placement run
     - ``reltol=2e-3`` 5% fewer iterations, ``abstol=1e-10`` 3.7% fewer and the first feedback
       edge 0.5 ps earlier, ``abstol=1e-9`` 5.1% fewer and 12.5 ps earlier, ``vntol=1e-5``
       under 1%, Gear integration 19% more. Each looser tolerance moves every figure of the bench.
     - no
   * - one tie cell a level for the static codes, each band bit through 1 Ω to its level and
       1 TΩ to the other (run T2)
     - a callgrind count of a 3 ns run put 7.3% of the load work of each Newton iteration in the
       eleven kit cells that drove the codes. The iterations and the first feedback edge stayed
       the same, and the figures moved by at most 1.1 ps of late error, 0.46 ps from rest and
       0.05 points of ``peak_error_pct``.
     - yes
   * - placement for the run from rest ended 3 ns after the step run's first feedback edge
     - 23.4 ns of the top against 30 ns
     - yes
   * - ``reltol=2e-3`` and ``abstol=1e-10`` beside KLU in the whole deck, three corners at once
       (run T5)
     - 1232, 1140 and 1205 s at tt, ss_hot and ff_cold, still over at tt and ff_cold, and
       ``settle_error_pct`` and ``peak_error_pct`` moved from 0.00 and 3.02 to 2.27 and 0.93 at
       ss_hot, ``phase_error_ps`` to 17.91, 66.91 and 8.83 ps
     - no

Run T2 took 1117 s at tt: 54 s of oscillator runs, 645 s for the step placement and the step
run, 399 s for the placement and the run from rest, and 19 s for the model's characterisation
decks. The step run was left as it was. It must hold 20 cycles inside 200 ps after settling, and
its check every 50 ns ended it 2 ns after that at tt. Run T3 ran the three corners at once beside
other simulations on the same 8 cores and took 1253, 1216 and 1304 s at tt, ss_hot and ff_cold:
56, 51 and 62 s of oscillator runs, 700, 674 and 720 s for the step placement and the step run,
475, 476 and 501 s for the placement and the run from rest, and 22, 14 and 21 s for the model's
decks. That is over the 1200 s budget of the architecture (Budgets) at tt and ff_cold, so the
budget is not met with the run from rest. Looser tolerances did not bring it under (run T5), and
a shorter run from rest would read the error before the 20 cycles of settling that it needs, so
the bench stays over its budget by up to about a tenth. In the clean-clone CI run of 823134d (run Z) it took 1182, 1114
and 1253 s, over the budget at ff_cold.

Supply step in lock
-------------------

``make supply-step`` runs the ``loop`` bench through ``signoff sim`` with ``LOOP_SUPPLY_STEP_MV``
set, by default at tt, ss_hot and ff_cold with −60 mV and with +60 mV (``SUPPLY_STEP_CORNERS``
and ``SUPPLY_STEP_MV`` choose others). Each run has one ngspice thread and a folder of its own in
``build/supply_step``, and at most two run at once (``SUPPLY_STEP_JOBS``). Such a run joins the control
logic in Icarus to the transistor top and starts from a phase step placed for 0.2 ns, so that the
loop holds lock from 0.45 µs. Once lock has held, the deck ramps the supply of the analog top, the
bench buffers and the tie cells by the step over 10 ns and runs 1.9 µs further. After the
step each reference edge is paired by count with a feedback edge, so a slipped cycle reads as a
whole reference period. The error is the feedback edge less the reference edge, so a positive
error is a feedback that lags. ``signoff sim`` exits with 1 for these runs because the model
agreement rows are not measured, and the target fails unless every run printed its step, logic
and margin lines.

With ``logic`` set, ``benches/loop.sp`` replaces the tie cells of the band, ``pump_en`` and
``vctrl_hold`` with the logic's outputs, through ``dac_bridge`` and kit buffers as in the ``codes``
bench. ``m[2:0]`` stays on its tie cells at N = 16, where the logic holds it throughout. The logic
reads the reference and ``fb_clk`` through a kit buffer each, and ``fb_strobe``, ``fb_early``,
``up`` and ``dn`` through the load buffers already on them. Every bridge and gate has a delay of
10 ps, the ``d_cosim`` instance one of the largest time step plus 5 ps (30 ps, see "Time reversal
in the Icarus shim" below), and ``xtrtol`` is 7, the default of the runs without
the logic. XSPICE outputs are low in the operating point, so the band leaves the wrapper as its
difference from the preset band and ``pump_en`` as its inverse, and XSPICE gates in the deck restore
both. Without this the band line would start from band 0 and take the filter's 12 µs to settle.

A calibration from reset takes about 56 µs, and the whole top costs about 600 s of CPU for each
microsecond, so the logic cannot go through its sequence on transistor time. The wrapper
(``tests/cosim/loop_wrapper.sv``) therefore runs a pre-roll first. It clocks the logic with its own
reference, ``fb_early``, ``fb_clk`` and ``fb_strobe`` at 10 ps a cycle, in the order of a locked
loop and with ``up`` and ``dn`` low. It resets the logic and writes the preset band, then
``enable``, ``band_force`` and ``n_code`` 100, through the register bus. The logic then goes
through ``SETTLE`` and ``ACQUIRE`` to ``LOCKED`` by its own rules, 6.6 ns into the run, while the
analog side holds the preset band with the pump on and ``vctrl_hold`` low. The pre-roll goes on
until the counting window stands where a count will be used on the reference edge nearest 0.95 µs,
0.5 µs after the earliest step, and stops with every synthetic clock low. Three nanoseconds before
the reference source steps, with every real input still low and the first real ``fb_early`` about
2 ns away, the wrapper hands the logic's inputs to the real signals and its outputs to the analog
side. The logic therefore sees exactly one reference edge between consecutive strobes across the
handover, and runs by its own rules from then on. The placement run, which finds the first
feedback edge with the reference held off, uses the same deck with the logic held in its pre-roll.

Forcing the registers of ``LOCKED`` in all four clock domains after reset was the other way open.
The pre-roll was chosen because the gray counts, their synchronisers, the strobe domain's reference
sample and the lock runs then reach their state by the logic's own transitions, and the wrapper
only reads the state and the window count.

The wrapper logs every change of the state, ``lock``, ``ref_lost`` and ``band`` with its time,
every window count that the sequencer uses, and after the handover the samples of every strobe,
every rising ``fb_early`` and every change of ``up`` and ``dn`` as the logic sees them, to
``logic_states.txt`` in the run folder. It logs a fault if a real input rises before the handover
or if the logic is not in ``LOCKED`` with ``lock`` high on the preset band at the handover. The
bench prints the pre-roll, the handover, the states after it, the window counts, the bad strobes
and the longest run of them, each fall of ``lock`` with its length, band changes and ``ref_lost``.
It fails on a fault, on a log it cannot read, and when the logic was not in ``LOCKED`` on the
preset band as the supply stepped. The ctest ``loopbench.wrapper`` runs the wrapper on ideal
detector signals with ten bad strobes, and ``loopbench.logic_log.wrapper`` checks that its log shows
the handover in ``LOCKED``, ``TRACK`` after the fourth bad strobe, the window's count used on the
planned edge and ``LOCKED`` again after 64 good strobes.

The bench also prints the smallest margin of each of the three samples that judge a strobe:
``up`` at the ``fb_early`` before it (``early_up_margin_ps``), and ``dn`` and ``up`` at
``fb_strobe`` (``strobe_dn_margin_ps``, ``strobe_up_margin_ps``). A sample's margin is the time
from the clock edge to the nearest edge of the pulse, so the distance by which that pulse edge
would have to move to turn the sample over. It is negative at a sample that found the pulse high,
which is a bad strobe. The margins are taken over every strobe from the handover to the end, in
whole picoseconds of the logic's time, and the bench fails when a logged sample disagrees with the
pulse edges around it or when a strobe, an ``fb_early``, an ``up`` or a ``dn`` edge is missing.
The ctests ``loopbench.logic_log.margins``, ``margins_bad`` and ``margins_garbled`` hold the
measurement to hand-made logs, and ``loopbench.logic_log.wrapper`` finds −250 ps of ``up`` at
``fb_early`` at the first bad strobe of the wrapper test and 1100 ps for both pulses at the strobe.

Time reversal in the Icarus shim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the logic's output delay at 10 ps, the +60 mV run at tt printed ``Error: time reversal
(5.61497e-07->5.614885955e-07) in Icarus Shim VPI!`` and the bench failed on it (development run
of 8a6a393 with the 10 ps delay). The Verilog side is run forward by ``d_cosim`` once the analog
solution of a time step has converged, and it cannot be taken back. When the logic answers an
input with an output earlier than the end of the step by more than the model's delay, ``d_cosim``
sets a breakpoint 3.3 ps after that output and the step is recomputed up to it. If that shorter
step in turn fails to converge or is cut for its truncation error, the next attempt ends before the
time the logic has already reached, and the shim reports the reversal. Each reversal in that run
came at a change of ``pump_en``: 24 of the 39 distinct times were exactly those of strobes that
found ``dn`` high and started a pump stop, and the others lay about 1.2 ns before such a strobe,
at the feedback edge that ended the stop before it. A −60 mV step leaves ``dn`` low at every strobe, so the logic's outputs
never change after the handover and no step is cut. The analog run itself went on to its end, with the late inputs given to the
logic at its own time, a few picoseconds off.

The ``d_cosim`` delay is now the largest time step plus 5 ps. An output then never comes more than
the delay before the end of its step, so ``d_cosim`` passes it on with the rest of the delay and
never cuts a step. The logic's outputs reach the bridges 30 ps after the edge that caused them
instead of 10 ps. None of the runs below printed a reversal or ``XSPICE time is behind vtime``.
Keeping the 10 ps delay would have needed a largest step under 10 ps against the 25 ps of every
loop run.

The six steps were run with the logic joined (``make supply-step`` at 47f1692, extracted core and
the other cells from schematic, logic in Icarus). Every run held lock before the step, and the
logic was in ``LOCKED`` on the preset band when the supply stepped. The margins are the smallest
over the whole run from the handover, and a negative one belongs to a bad strobe.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - ``make supply-step`` at 47f1692
     - tt −60
     - tt +60
     - ss_hot −60
     - ss_hot +60
     - ff_cold −60
     - ff_cold +60
   * - preset band, ``vctrl`` at the step (V)
     - 40, 0.673
     - 40, 0.673
     - 46, 0.622
     - 46, 0.622
     - 36, 0.635
     - 36, 0.635
   * - ``step_phase_error_ps``
     - 1762.7
     - −1195.4
     - 2323.5
     - −1242.6
     - 1061.2
     - −572.0
   * - error when the run ended, 1.9 µs after the step (ps)
     - −65.9
     - 45.4
     - −438.2
     - 160.3
     - 48.8
     - −143.3
   * - ``vctrl_excursion_mv``
     - 86.3
     - −68.5
     - 118.3
     - −75.7
     - 51.0
     - −46.5
   * - ``slipped_cycles``, ``locked_after_step``
     - 0, 1
     - 0, 1
     - 0, 0
     - 0, 1
     - 0, 1
     - 0, 1
   * - ``bad_strobes``, ``longest_bad_run``
     - 15, 15
     - 39, 39
     - 51, 26
     - 58, 58
     - 0, 0
     - 0, 0
   * - ``lock`` fell after the step (µs), low for (µs)
     - 0.311, 1.480
     - 0.231, 1.669 to the end
     - 0.291, 1.609 to the end
     - 0.191, 1.709 to the end
     - never fell
     - never fell
   * - ``band_changes``, ``ref_lost_raised``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``early_up_margin_ps``
     - −225
     - 1326
     - −700
     - 1379
     - 393
     - 1257
   * - ``strobe_dn_margin_ps``
     - 350
     - −635
     - −263
     - −751
     - 607
     - 160
   * - ``strobe_up_margin_ps``
     - 349
     - −172
     - −238
     - −207
     - 600
     - 142
   * - CPU time of all runs (s)
     - 1493
     - 1606
     - 1524
     - 1456
     - 1559
     - 1580

A −60 mV step slows the ring and the feedback lags. Once the lag passes the advance of ``fb_early``
over the feedback edge, ``up`` is high at ``fb_early`` and the strobe is bad. In the +60 mV runs,
where the feedback never lagged by more than in lock, ``up`` still came no nearer to ``fb_early``
than 1326 ps at tt and 1379 ps at ss_hot, which is about the extra lag a strobe tolerates. A +60 mV
step makes the feedback come early, and ``dn`` is still high at the strobe once that advance passes the
strobe delay less the detector's reset. The pump stop then cuts each DN pulse at the strobe, so
the pull-in is slower and the bad strobes come in one long run (39 at tt, 58 at ss_hot). At
ff_cold no strobe was bad and the logic stayed in ``LOCKED`` through both steps, with 393 ps left
of ``up`` at ``fb_early`` at −60 mV and 160 ps of ``dn`` at the strobe at +60 mV. Every run at tt
and ss_hot lost ``lock`` after four bad strobes and went to ``TRACK``, which kept the band
and the pump, and ``ref_lost`` stayed low throughout. Only the tt −60 mV run was back in
``LOCKED`` within the run, 1.48 µs after the fall. The others were still in ``TRACK`` when the run
ended. At +60 mV the analog error had stayed inside 200 ps from 1.05 µs after the step at tt and
from 1.31 µs at ss_hot, too late for the 64 good strobes in a row that ``LOCKED`` needs. At ss_hot −60 mV the error swung from a lag of 2.3 ns to a lead that raised
``dn`` at the strobe and was −438 ps when the run ended, so that loop is less damped than the
others. The figures come from the netlist of 8a6a393 and are larger than those of the earlier
runs at f0f9439, on the schematic core, where the logic stayed in ``LOCKED`` through both steps
at tt. Two runs went on at once on the shared
machine, and each took 25 to 27 minutes, inside the bench's 40.

Runs without the logic
~~~~~~~~~~~~~~~~~~~~~~

Before the logic was joined, ``make supply-step`` ran the bench with the tie cells at tt, ss_hot
and ff_cold with −60 mV, for 0.8 µs after the step. With the static codes on shared tie cells and KLU the same step at tt
(run T4) gave a largest error of 966.9 ps, 191.4 ps at the end, a ``vctrl_excursion_mv`` of 43.5
and no slip, against 966.2 ps, 190.6 ps and 43.4 mV below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - −60 mV step, schematic (development runs at 52312e2, netlists as landed)
     - tt
     - ss_hot
     - ff_cold
   * - preset band, ``vctrl`` at the step (V)
     - 29, 0.631
     - 33, 0.642
     - 25, 0.677
   * - largest error after the step, ``step_phase_error_ps``
     - 966.2
     - 902.9
     - 189.5
   * - error when the run ended, 0.8 µs after the step (ps)
     - 190.6
     - 210.6
     - 68.9
   * - ``vctrl`` after the step (V)
     - 0.628 to 0.674
     - 0.640 to 0.683
     - 0.674 to 0.687
   * - ``vctrl_excursion_mv``
     - 43.4
     - 41.3
     - 9.9
   * - ``slipped_cycles``, ``locked_after_step``
     - 0, 0
     - 0, 0
     - 0, 1
   * - CPU time of the oscillator and transistor runs (s)
     - 55, 769
     - 50, 709
     - 60, 815

On the previous core the same step put the feedback 7.1, 7.0 and 6.2 ns ahead at tt, ss_hot and
ff_cold and drove ``vctrl`` from 0.61 to 0.24 V at tt (clean-clone build of b651a4e). With the
references returned to their rails the ring's fast pushing is left, about 0.8% for the step at tt,
0.4% at ss_hot and 0.15% at ff_cold 60 ns after it (``vco`` bench, run X), and the loop takes it up
with an error under
1 ns and ``vctrl`` inside the window. At ff_cold the error never left 200 ps. At tt and ss_hot it
was still about 200 ps when the run ended, because the band current creeps towards its static
pushing through the band line filter, and 20 cycles inside 200 ps did not come again within
0.8 µs. A +60 mV step at tt (``SUPPLY_STEP_MV=60``, same commit) gave a largest error of
−508.4 ps, −110.6 ps at the end, ``vctrl`` from 0.601 to 0.631 V and no slip.

On the netlists as built (run S2, extracted core with device capacitance, the swing reference's
0.45 share and the filter for 175 MHz/V), the six runs kept lock through every step with no bad
strobe, no slip and no band change. The largest errors were 766.6 and −373.2 ps at tt, 948.0 and
−280.2 ps at ss_hot, 546.6 and −652.6 ps at ff_cold (−60 and +60 mV), and the smallest strobe margin
was 59 ps, ``up`` against ``fb_strobe`` at ff_cold with +60 mV. The README gives the whole table.

Phase margin of the model below 50°
-----------------------------------

The ``model`` bench's margin is that of the fitted open loop with half a reference period of
sampling delay and the replica lag, at the lowest and highest local gain of every band that can
hold each N. The redesigned ring's local gain is 116 to 216 MHz/V over the bands used, 1.2 to 2.2
times the 100 MHz/V for which the pump unit was chosen, and its replica lag was 8.4 to 16.7 ns
as fitted on a 30 ns record (5.2 to 8.1 ns on the 100 ns record of run K).
With the first-cut filter the crossover moved up to 1.75 to 2.46 MHz, towards the filter's pole,
and the margin fell to 43.5° at tt, 42.1° at ss_hot and 44.5° at ff_cold, each at N = 8, whose
bands have the highest gain (run M1). The filter resized for 146 MHz/V raises it to 49.5°, 47.9°
and 50.1° (run M2). Replays of run M1's parameter sets with every pump current scaled by 0.6 or 0.5
give only 49.8 to 50.9°, so the replica loop must also get faster. The loop gain depends on
Icp·Kvco, so a smaller pump unit or a lower fine gain restores it, together with a replica loop
back at 45 MHz.

Output dip after a loss of reference in ``ACQUIRE``
---------------------------------------------------

With two empty strobes needed to flag in ``ACQUIRE``, ``pump_en`` stayed high and the detector's DN
drove the pump for up to a reference period after the first missing edge. When the last feedback
edge came a few ns before the first missing reference edge, it set DN, the strobe after it still
saw the previous reference edge, and the first empty strobe came a whole feedback period later.
DN ran for about 20 ns, and the output at N = 8 dipped 8.1% with the plan's typical parameters
and 13.2% at tt, 7.6% at ss_hot and 18.3% at ff_cold (``model`` bench), against the
specification's 5%. Stopping the pump at every empty strobe did not help the worst phase, and DN
still ran for 19.35 ns (``logic`` bench). The pump now stops at any strobe that finds ``dn``
high, until the next reference edge (616ec8a). This holds DN after a missing edge to at most
2.53 ns over the sweep at N = 8 and 1.25 ns in lock at N = 16 (run G), and the dip to 2.1%, 1.4%
and 3.7% at tt, ss_hot and ff_cold (``model`` bench, run M1). In normal operation it caps DN
pulses at the ``fb_clk``-to-``fb_strobe`` time, so a fast oscillator that lags by more than that
pulls in more slowly. No case needed more time to lock.

A new N raised ``ref_lost`` while locked
----------------------------------------

A write of ``n_code`` in ``LOCKED`` set the band to mid-scale at once, while the strobe domain still
held the locked loss-of-reference setting, in which one empty strobe flags. At N = 8 the band moved
from 6 to 32, the feedback doubled, and the flag rose 60 ns after the write (``logic`` bench cases
``n_change_*`` on the stand-in loop). The band and the divider code now change four reference
cycles into a new sequence, after the setting has crossed, and step 0 of the search waits four
cycles longer.

Two empty strobes could pass the two-period limit
-------------------------------------------------

Qualifying a single empty strobe with ``up`` high at ``fb_early`` misses a last reference edge that
came after the feedback edge, because the detector's reset has cleared ``up`` by then. Two empty
strobes were then needed, 1.89 periods after the first missing edge at N = 8 with the feedback 1%
fast (stand-in loop), and up to 2.03 periods with the feedback 1% slow by the review's own case.
The reference gray count is now also sampled at ``fb_early``, and one empty strobe flags when the
last edge of the interval before came ahead of ``fb_early``, which a feedback less than 12.5% fast
at N = 16 never produces. The worst flag over ten phases is 1.19 periods on the model and 1.27 on
the stand-in loop (run G).

A phase excursion in ``LOCKED`` raised ``ref_lost``
---------------------------------------------------

With the oscillator made 3% faster while locked at N = 16, the reference edge slid past
``fb_strobe`` within two cycles, the locked setting flagged on that single empty strobe, and the
loop went to ``HOLD`` with ``ref_lost`` high instead of losing lock (case ``lock_loss_jump_n16``,
flag 60 ns after the jump). ``LOCKED`` now flags by the ``ACQUIRE`` rule, about one period after a
missing edge (1.07 periods at N = 16 and 1.13 at N = 8, run G). The loop loses lock, searches and
locks on band 28 with ``ref_lost`` low.

Lock keeping
------------

A loss of lock in ``LOCKED`` used to restart calibration. A 60 mV supply step in lock put the
feedback up to 7.1 ns ahead on the earlier core, and 33 of the 40 strobes after it were bad, so
the logic parked ``vctrl``, stopped tracking for 7.7 µs and searched through bands up to 1.29 GHz,
although the loop itself rode the step through with no slip. A loss of lock now goes to
``TRACK``, which keeps the band, the pump and both detectors, and returns to ``LOCKED`` after 64
good strobes and a matching count. Case ``lock_loss_jump_n16`` changes with it: a 3% jump of the
oscillator used to end in a search and lock on band 28, and now lock falls for 5.1 µs and returns
on band 29 with ``lock_lost`` set.

A band that the fine range cannot hold is caught by a slip sum instead of a count. The sum of
(count − 256) over the windows since the loss of lock is the net number of feedback cycles that
the loop has gained or lost, within one, because the windows run back to back. It is carried
through a return to ``LOCKED`` for four windows, so a loop that locks briefly while its phase
sweeps past the reference cannot clear it. The limit must stay above what a recoverable
disturbance leaves. The ``model`` bench's review lines give the phase's largest excursion after a
3% jump of the oscillator in lock as 0.58, 0.88 and 0.39 of a feedback cycle at tt, ss_hot and
ff_cold (0.16, 0.18 and 0.14 for −3%), which a window can read as at most 2 counts. The limit is
4. With every band's tuning held flat outside the control window and the oscillator 0.3% beyond
its end, calibration restarts 3.1 to 23.6 µs after the jump, and lock returns on another band
with ``cal_fail`` low at every corner (run Y).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - disturbance at N = 16 (``model`` bench review lines, run Y)
     - tt
     - ss_hot
     - ff_cold
   * - +3% jump, ``lock`` low (µs), largest excursion (feedback cycles)
     - 3.58, 0.58
     - 8.08, 0.88
     - 2.96, 0.39
   * - −3% jump, ``lock`` low (µs), largest excursion (feedback cycles)
     - 2.92, 0.16
     - 2.94, 0.18
     - 2.92, 0.14
   * - ±1% jump, ``lock`` low (µs)
     - 2.86 (+1%), held (−1%)
     - 2.88, 2.80
     - held, held
   * - 1.5 ns phase kick, ``lock`` low (µs)
     - 2.94
     - 2.94
     - 2.94
   * - 0.3% fast and slow beyond the window, restart after the jump (µs)
     - 3.1, 23.6
     - 18.5, 18.5
     - 3.1, 23.6
   * - 0.6% fast and slow beyond the window, restart after the jump (µs)
     - 3.1, 13.3
     - 8.2, 13.3
     - 3.1, 13.3

The band was kept in every jump and kick, and ``ref_lost`` stayed low in every case. The ``logic``
bench holds the same cases around the loop model with the plan's band table, and adds a loss of
reference and a write of ``n_code`` in ``TRACK``.

A first form of the cases held the tuning flat only outside the pump's measured range (0.15 to
1.05 V), which needed a jump of 23% at ff_cold. The feedback then ran more than 12.5% fast, the
empty strobes flagged a loss of reference 0.1 µs after the jump, and the logic stayed in ``HOLD``
with the pump off for the rest of the 300 µs run, because such a feedback keeps giving empty
strobes, so the 16 clean reference edges that end ``HOLD`` never come. A disturbance of that size
lies far outside what the loop must ride through, and the logic is left as it is, but it means a
loop that loses its band by more than 12.5% waits in ``HOLD`` until ``restart``, a new ``n_code``
or ``enable`` cleared.

Pump stop blanked the next DN pulse
-----------------------------------

The pump stop at a strobe that finds ``dn`` high lasted until the next reference edge. With the
feedback leading by more than the strobe delay less the reset width (0.88 to 1.25 ns at N = 16,
2.13 to 2.5 ns at N = 8 with a 370 ps reset), the reference edge comes after the strobe, ``dn``
is still high there, and no further reference edge comes before the next feedback edge. The stop
then covered the next DN pulse up to the reference edge, and only the reset width reached the
pump, against an equal UP pulse. In the ``logic`` bench a 1.2 ns lead at N = 16 shrank only to
1.0 ns in five cycles, and leads of 1.1 and 1.2 ns lost lock and restarted calibration (cases
``lead_*``, logic of 1ec858e). With ``TRACK`` alone the 1.2 ns lead stayed between 0.87 and 0.99 ns
for 20 cycles. The stop now also ends at the next feedback edge, taken from the lowest bit of the
feedback counter, and every lead from 0.9 to 1.2 ns at N = 16 and from 2.0 to 2.4 ns at N = 8
shrinks each cycle to under half by the seventh, with lock held. The fault
``logic_stop_until_reference`` puts the old stop back in a copy and must fail these cases.

After a missing reference edge, DN now reaches the pump from each feedback edge to its strobe
until the flag, at most twice, so 2.48 to 2.53 ns at N = 16 and 4.92 to 5.05 ns at N = 8 in the
``logic`` bench against one strobe delay before. The bound of the ``ref_stop_*`` cases is two
strobe delays plus 0.5 ns. ``lor_drift_pct`` of the ``model`` bench is 2.48, 1.72 and 3.16% at tt,
ss_hot and ff_cold (run Y) against 2.48, 1.55 and 3.16% before (run X), because the worst case is
a stop in ``ACQUIRE`` with the feedback 1% off, which the extra pulse hardly moves.

Settings synchroniser reset value
---------------------------------

The strobe-domain copy of the loss-of-reference setting, detector clear and lock arm reset to the
search setting with the clear low instead of off with the clear high. No output showed it, because
the reference domain drives the right values within two strobes. The reset value is corrected,
and the reference domain's own reset release is now synchronised as well.

Loss-of-reference sweep of the logic bench
------------------------------------------

The first sweep of the stop time moved it within one reference period, which does not move the
feedback phase at the loss, so every point gave the same figure. Each point now stops ten periods
later, which with the feedback 1% off moves the phase by a tenth of a period. A stop placed exactly
on a reference edge time was counted one period early by rounding, so stops are placed half a
period off the edge grid.

Logic through the stock flow
----------------------------

``flow/run.sh`` takes ``velring_ctrl`` through the installed OpenROAD flow scripts for the
ihp-sg13g2 platform with ``flow/config.mk``, into a work folder that it empties first
(``build/flow``, or the bench's run folder). Synthesis reads the SystemVerilog through the slang
front end and flattens it. The ``flow`` bench (``flow/flow_bench.sh``) runs it, then loads
``6_final.odb`` with ``6_final.spef`` once at each corner with that corner's Liberty alone, the
SDC and its derate (``flow/timing.tcl``), and prints the worst of the two corners.
``flow/read_reports.sh`` reads the router's last violation count, which must equal the number of
markers in its DRC report, and the worst setup and hold slack of each corner's report. A missing
report, an unknown line or a count that cannot be read fails the bench, and so does a failed flow
step. Its cases are in ``tests/cases/flow`` (ctest ``flow.reports.*``).

==============================  ===============================  ==========================================
setting                         value                            reason
==============================  ===============================  ==========================================
``CORNERS``                     slow, fast                       the repair sees both extremes, 1.08 V at
                                                                 125 °C and 1.32 V at −40 °C, from the kit's
                                                                 own Liberty
``CORE_UTILIZATION``            35%                              global routing without overflow (run G0)
``PLACE_DENSITY``               0.60
``MAKE_TRACKS``                 0.48 µm in x, 0.42 µm in y,      the platform's tracks miss the cells' grid
                                Metal1 to Metal5
``FASTROUTE_TCL``               layer adjustment 0.3
``CTS_CLUSTER_SIZE``            8                                the Liberty fanout limit of 8 binds the
                                                                 tree's leaves
``CTS_BUF_DISTANCE``            100 µm                           the same limit at the root
``SKIP_CTS_REPAIR_TIMING``      1, with ``flow/post_cts.tcl``    the SDC is read again with propagated
                                                                 clocks before the repair after the tree
``HOLD_SLACK_MARGIN``           0.05 ns                          the repair aims past zero, because the
                                                                 flow times both corners in one session
                                                                 and the bench one at a time
``SETUP_SLACK_MARGIN``          0.05 ns
``FILL_CELLS``                  ``sg13g2_fill_1``, ``_2``        no decap cells in the fill
``ABC_CLOCK_PERIOD_IN_PS``      6667                             the platform would take the first
                                                                 ``-period`` in the SDC, the reference's
==============================  ===============================  ==========================================

The SDC (``flow/velring_ctrl.sdc``) sets these clocks:

==============  ===============  ===========  ==================
clock           port             period (ns)  rising edge (ns)
==============  ===============  ===========  ==================
``ref_clk``     ``ref_clk_i``    20.0         0
``fb_clk``      ``fb_clk_i``     6.667        0
``fb_strobe``   ``fb_strobe_i``  6.667        0.833
``fb_early``    ``fb_early_i``   6.667        5.834
==============  ===============  ===========  ==================

The feedback clocks run at the highest search frequency, the top of the highest band at
ff_cold (``high_mhz`` 1200.13 MHz in run F2) over 8. The strobe and early edges are the ÷2 falling edges one output
period (0.833 ns) after and before each ``fb_clk`` edge, so the ``fb_clk`` to ``fb_strobe`` path
(the pump stop's sample of the counter's lowest bit) has 0.833 ns and the ``fb_early`` to
``fb_strobe`` path 1.667 ns. These are ideal edges. The divider's own delay from its ÷2 edge to
``fb_clk`` is not in them, and a later ``fb_clk`` shortens the 0.833 ns path by that much.

The reference and the strobe domain are asynchronous clock groups, because their flags and
settings cross through the ``velring_sync`` instances ``u_sync_ref`` and ``u_sync_strobe`` and the
2-bit gray reference count is sampled directly. The gray feedback count is not cut. Its path to
the first flops of ``u_sync_fb_count`` is held to 5 ns without clock latency, one feedback period
at the 200 MHz that the search can reach, and only its hold check is dropped. ``rst_ni``, ``up_i``
and ``dn_i`` are false paths, and so is ``fb_clk`` to ``pump_en_o``, the pump stop's gate. The
register bus and the settings outputs have 4 ns (a fifth of the reference period) of input and
output delay. Delays are derated by 5% (0.95 early, 1.05 late). On the layout of run G0, before
the gray count was bounded, the derate moved the slow corner's setup slack from 0.401 to 0.352 ns
and its hold slack from 0.283 to 0.242 ns.

Run G1 (``signoff sim signoff/velring.toml flow``, commit b372ccc, 2026-12-24 01:38 to 01:43 UTC)
gives, from the routed layout with its OpenRCX parasitics:

================================  ===============================  ===============================
figure                            slow                             fast
================================  ===============================  ===============================
worst setup slack (ns)            0.353                            0.635
worst hold slack (ns)             0.243                            0.101
================================  ===============================  ===============================

The worst setup path is the 0.833 ns sample of the counter's lowest bit at ``fb_strobe``, and the
worst hold path the second stage of ``u_sync_fb_count``. The gray count reaches its synchroniser
in 0.34 ns at the slow corner. The detailed router ended with no violation after five iterations
(561, 200, 214, 17, 0), and no antenna violation was found. Neither repair after the tree nor
after global routing found a setup or hold violation to fix. Synthesis gave 1873 cells of
26918 µm². The routed block holds 1837 cells without fill, 219 of them flip-flops, 58 clock buffers
and 147 repair buffers, of 27426 µm² (reported only) in a core of 75377 µm² (36%) on a die of
312.3 µm square. The bench spent 380 s of CPU and 4.0 minutes of wall time, the flow itself on
two threads. ``make flow`` at commit bca0d9f (run G2) printed the same figures, with 341 s of CPU
in 3.7 minutes.

Run G0 wrote its work folder under ``$FLOW_HOME``, because ``make -C`` changes folder before a
relative ``WORK_HOME`` is read. ``flow/run.sh`` makes the path absolute. The SDC of run G0 cut
every path between the reference and the feedback clocks with clock groups, and so left the gray
count's arrival at its synchroniser untimed. On that layout a clock-to-clock ``set_max_delay``
also bounded ``pump_en_o``, which then failed by 0.27 ns against the output delay of the
reference, so the bound names the synchroniser's pins. The flow's ``lvs`` target was
not run.

Model leakage beyond the rails
------------------------------

The model's pump returned its characterised leakage whenever the pump was off, with no limit at
the rails. A ``model`` bench run with the hold switch gated by ``pump_en`` in place of
``vctrl_hold`` (a rejected fault, characterised leakage 9.9 µA) left three of ten N = 16 cold starts
with ``vctrl`` at 97 to 104 V and the output at 15 to 16 GHz. The leakage now fades to zero between
the outermost measured control voltage and the rail, as the pump currents do. With the real
leakage of 0.04 to 13 nA no figure changes.

Random jitter set by the bias lines
-----------------------------------

The first jitter estimate at tt is 53 ps rms, against the specification's 12 ps (run J). The ring's
own devices give 18 ps together. The rest reaches the frequency through ``vbn`` and ``vbp``, about
30 ps each from ``i_ref`` and the replica, 21 ps from the tail mirror and 17 ps from the swing
divider. The frequency falls by 7.1 GHz/V on ``vbn`` with ``vbp`` held and by 9.3 GHz/V on ``vbp``
with ``vbn`` held, so a few nV/√Hz on either line costs picoseconds. The largest single sources at
1 MHz are the replica cell's load devices, which the swing loop copies onto ``vbp``, the ``rhigh``
divider that sets ``v_low``, the tail mirror between ``isum`` and ``vbn``, and the beta multiplier,
whose ``nbias`` now sets the diode voltage that makes ``i_ref``.

The loop's crossover of about 1.2 MHz suppresses oscillator-side noise only below it, so most of
this noise is integrated between 1 and 25 MHz. Three designs have been estimated at tt with the
same loop (band 29 at 0.661 V, tt characterisation of e94a95a, ``noise_bench --parameters``, runs
J1 to J3, schematic noise and sensitivities, model loop).

.. list-table::
   :header-rows: 1

   * - source (ps rms)
     - J1, first design
     - J2, quieter references
     - J3, four-cell replica
   * - ring devices, thermal and flicker
     - 12.24, 13.68
     - 12.04, 13.34
     - 12.61, 15.05
   * - tail mirror, band DAC, fine device
     - 20.27
     - 20.18
     - 20.14
   * - ``i_ref``
     - 29.22
     - 14.56
     - 14.54
   * - replica bias
     - 29.40
     - 29.19
     - 15.57
   * - swing reference divider
     - 16.40
     - 3.43
     - 3.43
   * - pump and filter resistor
     - 1.32
     - 1.31
     - 1.31
   * - ``jitter_ps``
     - 52.32
     - 42.52
     - 35.47

J1 is the design of run S with its 2 pF on ``vbn_ref``. In J2 the beta multiplier, the ``i_ref``
branch and its amplifier run at four times their current with four times the width, so every
voltage stays where it was and the relative noise halves, and the ``v_low`` divider has a quarter
of its resistance and 20 pF on its tap (0.57 MHz). A low-pass on ``vbn_ref`` itself was not built,
because a corner far enough below the crossover needs several microseconds to settle at start-up
and its resistor's own noise then sits in the DAC's gate (hand calculation). In J3 the replica is four ring cells in
parallel, which halves its noise on ``vbp`` and raises the power at tt from 2.85 to 4.24 mW (``loop`` bench, run L2). The ``model`` bench on the J3
netlists with its own characterisation gives 35.6 ps (band 30 at 0.604 V, run M3).

The remaining sources are spread over the ring, its tail mirror and both references, so no single
block now holds the estimate. The same J3 netlists with the pump current doubled and tripled and
both capacitors divided alike, which moves the crossover to about 2.4 and 3.6 MHz with the zero
and pole in proportion, give 23.0 and 18.9 ps (development runs with scaled loop parameters). A
further factor of about 1.6 would still have to come from the oscillator's noise, which at a fixed
swing and stage count means about 2.5 times the core current. The limit of 12 ps therefore needs
a crossover near a fourteenth of the reference, where the detector's sampling delay costs margin,
together with roughly 11 mW in the core, against the 14 mW row for every analog block. The loop was
kept as it was, and the noise was taken out of the oscillator instead (next entry).

Quieter oscillator
------------------

The estimate of 35.5 ps came from sources spread over the ring, its tail path and both references,
and the loop cannot take a wider crossover without the margin that the sampling delay and the
replica lag need (architecture, Oscillator noise). The core was therefore redesigned source by
source. Each step was estimated with ``noise_bench --parameters`` on the tt parameter set of run U
(development runs D1 to D7 on working copies of the core, 2026-12-22 and 23, schematic noise and
sensitivities, model loop with the filter of run U). Their loop parameters belong to the previous
ring, and the band they pick runs at 746 to 919 MHz on the new cores, so they rank the changes
rather than give the final figure. Their decks are the bench decks of the time and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 8 60 12 20

   * - run
     - change
     - ``jitter_ps``
     - largest sources (ps)
   * - D1
     - ring cells at four times the width and current, one replica cell of the new size in place
       of four of the old
     - 21.73
     - replica 17.9, tail mirror and DAC 7.4, ring thermal 6.6
   * - D2
     - D1 with the cell loads at 128u/0.52u, twice the length at the same W/L
     - 13.72
     - replica 9.8, tail mirror and DAC 6.4
   * - D3
     - D2 with two replica cells
     - 12.92
     - replica 7.7, tail mirror and DAC 6.4
   * - D4
     - band and fine tails split, the band line filtered by 500 kΩ and 48 pF, one replica cell
     - 12.71
     - replica 9.5, ring thermal 6.0
   * - D5
     - D4 with two replica cells, the replica amplifier at three times its current and area, and
       the ``v_low`` divider at four times its resistance
     - 11.24
     - ring thermal 6.9, replica 6.6
   * - D6
     - D5 with the band tails at 768u/2u
     - 8.92
     - replica 5.4, ring thermal 4.6
   * - D7
     - D6 with the amplifier at 80 µA and a 2 kΩ zero in its compensation
     - 8.75
     - replica 5.0, ring thermal 4.9, fine path 3.9

The loads carried most of the replica's share. Their flicker noise reached every stage through
``vbp``, so doubling their length at the same W/L (four times the area) halved the replica line.
A noise current of the replica moves the frequency by its share of the replica's current, whatever
the ring's sensitivity to ``vbp``, so the replica line fell with the load area and the replica
current and not with the sensitivity, which fell only from 9.4 to 6.3 GHz/V (the target of
4.7 GHz/V is not met). The band tails at 2 µm carry less flicker into the replica and the ring and
give the band line filter its capacitor.

The ``model`` bench on the D7 core with its own characterisation gave 7.08 ps at tt (run M4),
with crossovers of 1.6 to 2.1 MHz, because the ring now gains about 1.4 times more than the filter
was sized for. The resized filter (see "Loop filter from the measured gain") brought the
crossovers back to 1.2 to 1.6 MHz and the estimate to 8.48 ps (run M5), and the stronger band
diode of "Band line filter and its bypass" left 8.61 ps (run M6). The table compares the design
before the redesign with the landed one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - source (ps rms at tt)
     - run U (J3 design)
     - run X
     - budget
   * - ring devices, thermal
     - 12.6
     - 4.7
     - 6.3
   * - ring devices, flicker
     - 14.1
     - 2.2
     - 5.0
   * - band and fine paths (tail mirror, band DAC and fine device before)
     - 20.4
     - 3.8
     - 3.1
   * - band line filter resistor
     - not built
     - 2.3
     - with the line above
   * - ``i_ref``
     - 14.9
     - 0.5
     - 1.0
   * - swing reference divider
     - 3.5
     - 1.5
     - 1.9
   * - replica cells
     - about 14.3
     - 4.2
     - 6.0
   * - replica amplifier
     - about 6.3
     - 2.2
     - 2.5
   * - pump and loop filter resistor
     - 1.3
     - 1.4
     - 1.3
   * - ``jitter_ps``
     - 35.5
     - 8.60
     - 11.1

The ring's thermal line fell as its current rose four times at the same swing, and its flicker
line with the longer loads and tails. The band path and ``i_ref`` are now behind the band line
filter, so what is left of the tail path is the fine path, which carries about a sixth of the tail
current through a short PMOS mirror, and the filter's own resistor. The power at tt rose from
4.26 mW (run U) to 9.22 mW (run X), against the specification's 14 mW.

Split band and fine tails
-------------------------

With one tail device a stage, the fine current reached the tails through the same ``vbn`` line as
the band current. That line carried 3.7 pF of tail gates in the previous ring and would carry four
times as much in the quieter one, and a filter on it for the band path's noise would have sat in
the loop's control path too. Each stage now has a band tail (768u/2u) on the filtered band line
``vbn`` and a fine tail (48u/0.26u) on its own line ``vbf``, which is driven through a short PMOS
mirror from the degenerated fine device and carries only the fine tails' gates. The copy of the
fine device on a fixed gate takes its current out of the band diode instead, so its temperature
cancellation now passes through the band line filter, which is slow beside any drift of
temperature. The frequency answers a 10 mV step of ``vctrl`` with a lag of 2.63, 2.96 and 2.46 ns at tt,
ss_hot and ff_cold (run X), against 6.2, 8.0 and 5.6 ns before.

Band line filter and its bypass
-------------------------------

A 200 kΩ rhigh resistor between the band diode and the band tails' gates makes the band line's
filter, with the gates themselves (about 50 pF) as its capacitor, a corner near 16 kHz. It takes
the noise of the DAC, its mirrors, the band diode and ``i_ref`` off the tails, and leaves its own
(``jitter_band_filter_ps``). An NMOS switch across it is closed while ``vctrl_hold`` is high, in
``SETTLE``, ``SEARCH`` and ``CHECK``, so the band changes of the search and the start-up reach the
tails within the 8-cycle wait before each count. With the filter in place a band change settles
with the filter's 12 µs time constant, which the loop follows, so the neighbouring band that
``ACQUIRE`` tries after 40 µs arrives as a slow ramp. The gate leakage of the tails drops 0.2 to
2 mV across the resistor (development operating points at the three corners), which moves the
band current by up to 0.5% when the switch opens at the start of ``ACQUIRE``.

With the band diode at one seventh of a band tail the bypassed line settled with a time constant
of about 60 ns at ss_hot. The ring's start from its operating point kicks the line by about 1.5 mV
through the tails' gate-drain capacitance, and the ``model`` bench's lag fit at ss_hot failed on
the resulting drift (a frequency falling from 803 to 795 MHz over 200 ns, development run). The
band diode now carries 3.5 times the DAC sum and each band tail twice the diode, which settles the
bypassed line in about 25 ns at ss_hot (development run). That still left enough drift before the
step for the fit to give 0.06 ns at ss_hot in the first CI run (run W), so the characterisation
now closes the filter after its map check, one slot before the step, and fits the lag on a line
that holds, as in lock. With the filter in place the kick stays
on the line for the filter's 12 µs, about 1.8 mV and 1% of frequency at ss_hot, so a bench that
starts the ring from its operating point with ``vctrl_hold`` low runs on a slightly faster band
than the same band at rest. The ``loop`` and ``pump`` benches start their oscillator runs and the
whole top alike, so their own comparisons hold. The ``vco`` bench runs its tuning transients with
the bypass closed, as the search does, and its supply step and lag runs with the filter in place.

Anchors from their own operating points
---------------------------------------

The ``vco`` bench and the model's characterisation measured the six frequency anchors three to a
transient, changing the band between them. With the band line's settling the later anchors were
read early, the map departed from the transient of the band for 800 MHz by −14.5% at tt, and the
characterisation failed (``model`` bench on the D7 core, development run). Every anchor is now a
transient of its own from its operating point, which costs four more simulator starts.

Supply-following references
---------------------------

The ``v_low`` divider's filter is split in the divider's own ratio, 12.5 pF to ``vdd`` and 7.5 pF
to ``vss``, so ``v_low`` follows 0.625 of a supply step at once. The replica amplifier's
compensation returns to ``vdd`` like the load gates it drives. The ``vco`` bench's supply step,
with ``vctrl`` held at the band for 800 MHz and the band line filter in place, moves the
free-running frequency by at most 1.07, 0.84 and 0.65% within 60 ns of a 60 mV step (tt, ss_hot, ff_cold,
run X), where the previous references gave 9.2 to 10.4% within 200 ns (the same bench on the
previous core at 2113033). At tt the largest departure is a brief overshoot during the 10 ns ramp on top of
about 0.8% that holds for the rest of the window, and the figure misses the project's 1% there.
A third leg on the divider now lowers that share to 0.45 (see "Band line kick from a supply step").

The window covers the references and the replica. The band current follows a step only through
the band line's 12 µs filter, towards the static pushing that the drift runs measure (0.10, 0.04
and 0.36 %/% at tt, ss_hot and ff_cold, run X). At ff_cold that is 1.7% for 60 mV, which the loop
follows at that pace. Most of it is ``i_ref``: at ff_cold the reference amplifier's inputs sit at
0.82 V, its output device is left with 0.11 V of drain voltage, and ``force`` stays 30 mV under
``vx``, so ``i_ref`` rises 1.09 %/% with the supply where it rises 0.26 %/% at tt (development
operating points). Narrower inputs left the tail starved at tt and ss_hot and took only a quarter
of the error away. A follower between the amplifier and ``vbn_ref`` would give the output its
headroom and is not built.

Band line kick from a supply step
---------------------------------

A supply step reaches the ring mostly through ``vbn``, not through ``i_ref``. ``v_low`` follows
its share of the step at once, the tails' drains follow ``v_low``, and their gate-drain capacitance
moves ``vbn`` by about 1.4 mV, which the band line filter then keeps for its 12 µs. The tails run
near weak inversion at 0.30 to 0.33 V, so that is about 1.3% of the frequency. ``make supply-path``
repeats the ``vco`` bench's first supply step on the deck of a ``vco`` run, with ``vctrl`` and the
band code held, and with one line at a time held at its value before the step by an ideal source
that tracks it until the step (run H, from the extracted core). The step goes to 1.14 V at tt,
1.20 V at ss_hot and 1.20 V at ff_cold. Each cell gives the largest excursion within 60 ns, as the
bench reads it, and the excursion 1 µs after the step, in percent.

.. list-table::
   :header-rows: 1

   * - line held
     - tt
     - ss_hot
     - ff_cold
   * - none
     - −1.307, −1.171
     - +1.111, +0.755
     - −0.969, −0.948
   * - ``vbn``
     - −0.669, +0.118
     - +0.724, −0.180
     - +0.765, +0.724
   * - ``vbf``
     - −1.139, −1.030
     - +0.991, +0.564
     - −0.798, −0.776
   * - ``vbp``
     - −26.090, −25.315
     - +67.870, +68.965
     - −33.103, −33.081
   * - ``vbp`` against ``vdd``
     - +1.075, +1.081
     - −0.881, −0.861
     - +0.962, +0.981
   * - ``v_low``
     - +3.484, +3.387
     - −3.816, −3.782
     - +4.976, +4.767
   * - ``v_low`` against ``vdd``
     - −4.152, −4.107
     - not run
     - not run
   * - ``vbn_ref``
     - −1.307, −1.163
     - +1.111, +0.747
     - −0.969, −0.749

With nothing held, ``vbn`` moves by −1.44, +1.54 and −1.39 mV within 60 ns and ``vbf`` by −1.06,
+1.20 and −0.93 mV, while ``vbn_ref`` moves by −0.09, +0.01 and −2.99 mV (run H). ``vbn_ref`` held
leaves the excursion within 60 ns unchanged at every corner, so a follower for the ``i_ref``
amplifier would only act on the static pushing that the drift runs measure. Holding ``vbp`` against
ground opens the swing loop and shows only that the loop is needed. What remains with ``vbn`` held
is a brief departure during the 10 ns ramp (−0.67% at tt) and a static part against the step,
largest at ff_cold (+0.72% 1 µs after a step down).

``v_low`` forced to its value before the step plus a share of the step gives −0.949, −0.570 and
+0.899% within 60 ns for shares of 0.55, 0.45 and 0.35 at tt (run H), against −1.307% at 0.625, so
a share near 0.45 balances the kick against the ring's own answer to a smaller swing. Two
remedies on ``vbn`` itself were tried with ideal parts at tt (run H) and are not built: 50 pF more on
``vbn`` left −0.962%, and is about as large as the core, and 1.2 pF from ``vbn`` to a node that moves
against the supply left −0.709%, but needs a new block on ``vbn`` at the top and in every deck, and
brings that block's noise onto the band line unfiltered.

The swing reference therefore has a third leg of 150 kΩ from ``v_low`` to ``vss``, with 7.8 pF
beside it so that the filter is split at the same share, and a fixed 5 µA into ``v_low`` that
restores its level of 0.625·VDD at 1.2 V. ``v_low`` then follows 0.45 of a supply step. The
current came first from a copy of the bias current alone, whose rise with temperature, through the
rhigh divider, doubled the ring's temperature coefficient at tt (0.0277 to 0.0550 %/°C) and
left a drift margin of −1.05% (run H1, tt). Half of it now comes from a copy of ``i_ref``, whose
current falls with temperature. The table gives the ``vco`` bench before the change (run H0, at
8a6a393) and after it (run H2, at 6ac7851), both on the extracted core. The
row of 1% is met at every corner, and at ss_hot the lower share also raises ``v_low``, which gives
the tails their 50 mV and brings the lag inside 3.5 ns, but lowers the replica loop's gain at the
band for 800 MHz from 34.48 to 31.52 dB, where it already missed its 35 dB. The amplifier's output
device there has less headroom as ``v_low`` rises, as it will with any higher ``v_low`` at ss_hot.
At ff_cold the static part now outweighs the kick (+0.691% at the end of 60 ns). The extra legs draw about 12.5 µA (15 µW) from the supply, from
their sizes, which no run measured. The noise of the new current into ``v_low`` has not been
estimated.

Runs H0 and H2 are ``signoff sim signoff/velring.toml vco --corner C --samples 0`` at 8a6a393 and
at 6ac7851, and run H1 the same at tt on a working copy of 6ac7851 whose fixed current was 5 µA
from the bias copy alone (2026-12-23, 17:17 to 19:05 UTC). Run H is ``scripts/supply_path.py`` on
the decks of run H0 at each corner, with the share sweep and the two ideal remedies added to the
same decks by hand.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
     - ff_cold, before
     - ff_cold, after
   * - ``supply_step_pct`` (%)
     - 1.328
     - 0.697
     - 1.111
     - 0.645
     - 1.029
     - 0.804
   * - excursion at the end of 60 ns, step out (%)
     - −1.139
     - −0.142
     - +0.813
     - −0.198
     - −0.781
     - +0.691
   * - ``tail_margin_mv``
     - 116.7
     - 144.7
     - 35.3
     - 69.6
     - 191.3
     - 196.5
   * - ``lag_ns``
     - 2.355
     - 2.173
     - 4.785
     - 3.096
     - 2.443
     - 2.297
   * - ``replica_gain_db``
     - 42.37
     - 44.53
     - 34.48
     - 31.52
     - 40.36
     - 40.81
   * - ``replica_unity_mhz``
     - 62.48
     - 74.48
     - 53.17
     - 56.40
     - 56.21
     - 58.84
   * - ``replica_margin_deg``
     - 74.81
     - 69.73
     - 75.06
     - 71.62
     - 78.13
     - 77.81
   * - ``drift_margin_pct``
     - 0.57
     - 1.51
     - 1.73
     - 1.83
     - −18.31
     - 1.00
   * - pushing (%/%)
     - 0.179
     - 0.152
     - 0.117
     - 0.085
     - 0.506
     - 0.488
   * - temperature coefficient (%/°C)
     - 0.0277
     - 0.0138
     - −0.0070
     - −0.0206
     - 0.0698
     - 0.0527
   * - ``low_mhz``
     - 207.94
     - 218.84
     - 195.82
     - 208.59
     - 213.40
     - 218.00
   * - ``high_mhz``
     - 1080.93
     - 1109.41
     - 984.41
     - 1011.50
     - 1175.86
     - 1183.95
   * - ``overlap_pct``
     - 81.57
     - 81.74
     - 79.72
     - 79.99
     - 82.05
     - 82.07
   * - ``kick_start_pct``
     - −0.010
     - −0.006
     - −0.020
     - −0.018
     - −0.009
     - −0.011
   * - band and ``vctrl`` for 800 MHz
     - 40, 0.679 V
     - 38, 0.667 V
     - 47, 0.642 V
     - 44, 0.661 V
     - 35, 0.666 V
     - 35, 0.632 V
   * - CPU of the bench (s)
     - 165.0
     - 245.9
     - 149.2
     - 227.4
     - 198.1
     - 268.7

Replica loop with the larger ring
---------------------------------

The ring's loads on ``vbp`` grew to about 4.7 pF with the larger cells, and the replica amplifier
runs at 80 µA with 32u/1u inputs and a 12u/0.6u mirror, whose pole stays above 200 MHz. Its
1.1 pF compensation goes to ``vdd`` through 2 kΩ, a zero near 70 MHz. The opened loop's gain,
unity-gain frequency and margin over the bands for 400 and 800 MHz are 38.4 to 44.2 dB, 54.5 to 76.1 MHz and 74.4 to 80.1° (tt, ss_hot,
ff_cold, run X). At band 63 at ss_hot, which only the search visits, the amplifier's output is
near 0.43 V and the gain falls to about 28 dB.

The loop opened at the amplifier's input still closes a second path, because the replica's input
gates sit on ``v_low`` and couple the replica node into the amplifier's other input. Its phase turns
by up to 250° between 10 kHz and 10 MHz, more with the higher-resistance divider, and the ring's
nodes held in the AC run made no difference (development AC runs). The closed loop, driven by a
current into ``v_low``, peaks by at most 0.7 dB near 32 kHz at every corner, so it is well damped,
and the margin is taken from the loop gain's phase at the unity crossing alone.

Tail headroom
-------------

The tail node sits at the replica's tail voltage, 0.261 V at ss_hot with ``vctrl`` at 0.85 V on
the band for 800 MHz, where the band tail needs 0.202 V and the fine tail 0.174 V (development
operating point). The ``vco`` bench prints the smallest margin over the bands used at N = 8 to 16
with ``vctrl`` at 0.85 V, 132.8, 60.3 and 201.3 mV at tt, ss_hot and ff_cold (run X), held by the project's
row of 50 mV. At band 63 at ss_hot the band tail keeps only about 8 mV, which bends the highest
band's top.

Drift runs on a false operating point
-------------------------------------

On the extraction that keeps device capacitance, ``drift_margin_pct`` read −18.31% at ff_cold,
where the drift runs moved band 35 by +4.5% against a fine range of 760 to 836 MHz, which leaves
about +0.7% by hand. The first code sweep of the drift deck, at 1.26 V and 20 °C, had accepted
points with ``v_low`` at 1e14 V and the replica node at 1.59 V, where the rhigh model clamps, so its
tail currents (0.997 mA on band 35 at 0.45 V) were far below the same code run alone (1.323 mA).
The deck had raised ngspice's iteration limits (itl1=400) so that the first point of a sweep would
converge without gmin stepping, and with them Newton settled on that point. The drift deck now
keeps the default limits, which fall back to gmin stepping there, and every DC deck of the ``vco``
bench writes its bias lines beside the sweep, so a point with a line more than 0.1 V outside the
rails fails the bench (ctest ``vcobench.rails``). The margin at ff_cold then read 0.78% on that
netlist (``vco`` bench at ff_cold, 89a3995) and 1.71% as built (run Q2).

Replica gain and tail headroom at ss_hot
---------------------------------------

With the device capacitance kept in the extraction, the band for 800 MHz at ss_hot is band 45 to
47, where each half of the ring's loads carries about 2.45 mA. The loads then need a larger
source-gate voltage, and the replica amplifier's output (``vbp``) falls to about 0.50 V. The
amplifier's output device (32u/1u, source at the inputs' common node) keeps only 115 mV of drain
voltage against its 185 mV of saturation voltage, and its output conductance rises from 34 µS at
band 11 to 147 µS (operating point of the ``vco`` bench's replica AC deck at ss_hot, band 45, with
``v_low`` at 0.741 V). The device stays saturated only while ``vbp`` is above ``v_low`` less
about 0.17 V. A higher ``v_low`` gives the tails headroom and shortens the replica lag, so the
two project rows pull against each other at ss_hot. These runs of the ``vco`` bench at ss_hot on
the extraction of 8a6a393 show it:

.. list-table::
   :header-rows: 1

   * - ``v_low`` at ss_hot
     - ``tail_margin_mv`` (at least 50)
     - ``lag_ns`` (at most 3.5)
     - ``replica_gain_db`` (at least 35)
   * - 0.625 of the supply, 0.713 V
     - 35.3
     - 4.79
     - 34.48
   * - 0.64 of the supply, 0.730 V
     - 53.6
     - 3.74
     - 33.20
   * - 0.65 of the supply, 0.741 V
     - 62.8
     - 3.40
     - 31.85
   * - 0.625 of 1.2 V, 0.45 of a supply step (as built), 0.723 V
     - 69.6
     - 3.10
     - 31.52

Headroom needs ``v_low`` of about 0.72 V or more at ss_hot, and the replica gain about 0.70 V or
less, so no level of the swing reference meets both. A narrower input pair lowers the common node
but not enough. On the device alone at ss_hot, 8u/1u needs ``vbp`` above 0.497 V and 4u/0.5u above
0.454 V, and the latter has half the transconductance, which the replica's unity-gain row (45 MHz)
cannot give up. Meeting both rows needs an amplifier whose output can sit well below its inputs'
common mode, for example a folded cascode, which is a redraw of the core. Until then the swing
reference is kept as built, which meets the headroom and lag rows, and ``replica_gain`` stays
missed at ss_hot with its figure printed.

``CHECK`` limits from the measured oscillator
---------------------------------------------

``CHECK`` accepts the kept band when its count lies within the limit of 256, and the loop must then
lock on it and keep lock through the drift after calibration. A band the nearest-band choice keeps
is off by at most half a band step, and the ``vco`` bench's drift row leaves at least 2.9% of fine
range beyond that after a 5% supply and 60 °C drift at every corner (run X, ff_cold). The limit is
therefore the worst half step plus 2.9%, in counts of 256·f/(N·50 MHz). The model's band tables of
run M6 give half steps of 9.4, 9.5, 9.0, 8.5 and 7.3 MHz at N = 8 to 16 (ff_cold and tt), 6.0, 4.8,
3.8, 3.1 and 2.3 counts, and so limits of 13, 12, 11, 10 and 9 counts. The reach of the window from
``v_mid`` is at least 38 MHz at ss_hot (12 counts at N = 16 in the band tables, 10 in the band for
800 MHz's transient), so every accepted band can still be reached at rest. The earlier limits of
10, 8, 7, 6 and 5 came from the plan's 17 MHz step. The ``logic`` bench passes its 103 cases with the
new limits, and its case where calibration cannot succeed still ends in ``cal_fail``.

Kick placement of the jitter estimate
-------------------------------------

Kicks spaced on the period of the tuning table put every kick on two points of the cycle, because
that period was 1% off the simulated ring, so the spacing now comes from the period of the
sensitivity run itself, and a cycle left unsampled fails the estimate. Kicks from 27.5 ns still
saw the replica loop move the period and biased the first one, so they start at 35 ns.

Bias line sensitivities
-----------------------

The estimate turns the noise on ``vbn``, ``vbp`` and ``vbf`` into frequency noise through the
ring's sensitivity to each line with the other two held, from one transient of the core
(``benches/noise_sense.sp``). After a free-running slot, each line in turn is held at its
operating point, stepped up by 0.5 mV, held, stepped down by 0.5 mV and held again, in slots of
10 ns. The frequency is taken over the last 7 ns of each slot at 100 time steps a period. Each
one-sided value is taken against the mean of the two held slots around its own step, which removes
a linear drift, and the sensitivity is their mean, the central difference (f(+h) − f(−h))/2h.

The frequency is curved against every line, so a one-sided step reads the slope plus or minus the
curvature term. The estimate therefore requires the two one-sided values to agree within
0.15 GHz/V, and otherwise prints the line's sensitivity, the figures of the sources that reach the
frequency through the bias lines and ``jitter_ps`` as unreliable, without their figure lines, so
that the ``jitter`` row fails as not measured. The bench prints both one-sided values and the
central one for every line. The step and the tolerance come from the table below (development
runs of the sensitivity deck alone at the operating point of each corner's characterisation,
extracted core, with the step and the time step set by hand). The one-sided values of a step of h lie
about 0.18·h GHz/V apart on ``vbn`` and 0.11·h GHz/V apart on ``vbp``, with h in mV, at every
corner. At 50 time steps a period the numerical noise of the frequency reached 0.37 GHz/V between
the one-sided values of a 0.5 mV step, and at 100 steps a period a 0.25 mV step still showed
0.1 GHz/V, so 0.5 mV is the smallest step whose spread is set by the curvature.

.. list-table::
   :header-rows: 1

   * - one-sided up, down and central (GHz/V)
     - tt
     - ss_hot
     - ff_cold
   * - ``vbn``, 5 mV, 50 steps a period
     - −1.072, −1.987, −1.529
     - −0.781, −1.647, −1.214
     - −0.848, −1.759, −1.304
   * - ``vbn``, 1 mV, 100 steps a period
     - −1.402, −1.594, −1.498
     - −1.155, −1.325, −1.240
     - −1.173, −1.363, −1.268
   * - ``vbn``, 0.5 mV, 100 steps a period
     - −1.468, −1.542, −1.505
     - −1.195, −1.283, −1.239
     - −1.247, −1.331, −1.289
   * - ``vbp``, 5 mV, 50 steps a period
     - −5.296, −5.838, −5.567
     - −4.583, −5.089, −4.836
     - −5.620, −6.147, −5.883
   * - ``vbp``, 1 mV, 100 steps a period
     - −5.516, −5.629, −5.573
     - −4.792, −4.908, −4.850
     - −5.858, −5.962, −5.910
   * - ``vbp``, 0.5 mV, 100 steps a period
     - −5.538, −5.603, −5.571
     - −4.837, −4.871, −4.854
     - −5.911, −5.908, −5.909
   * - ``vbf``, 0.5 mV, 100 steps a period
     - −0.317, −0.331, −0.324
     - −0.243, −0.255, −0.249
     - −0.342, −0.321, −0.331

The ``model`` bench at tt with this deck (``signoff sim signoff/velring.toml model --corner tt
--samples 0`` at commit 7889a61, extracted core, model loop) reads −1.505, −5.571 and
−0.324 GHz/V, every line within the tolerance, and ``jitter_ps`` 8.725 ps in 261 s of CPU.
The estimate used to take the upward step of 5 mV alone, −1.07 GHz/V on ``vbn`` and −5.30 GHz/V on
``vbp`` at tt, 29% and 5% below the central values in magnitude. The ``vbf`` line is nearly
straight, and its one-sided values stay within 0.02 GHz/V of each other at 0.5 mV.

Ring thermal noise cross-check
------------------------------

The estimate turns the ring's node currents into phase noise through the impulse sensitivity from
the kicks, and ``make ring-noise`` checks that step in the time domain. One transient of the core
at the estimate's band and control voltage has a seeded Gaussian current into each of the six ring
nodes, drawn anew every 20 ps. Its density is the white part of the ``.noise`` current into
``o1p``, averaged over the eight points of the cycle, which moves the estimate's line by 0.17 dB.
The clock's rising edges less those of a run without the currents give a timing error whose
variance grows in proportion to the delay. Its slope c over delays of 1 to 10 periods, in s² per
second of delay, gives the single-sideband line L(Δf) = f0²·c/Δf². The check tests the impulse
sensitivity, the fit of the node current and the conversion factors. It cannot test the
assumption that the six nodes carry alike and independent noise, because it injects them so.

Two tt runs agree with the estimate within 1 dB (schematic). The first ran on the previous core
(``make ring-noise`` at 0fae660, on the ``model`` run at 83e65a5, band 30 at 0.604 V, 799.9 MHz),
the second on the landed one (``make ring-noise`` at 98affda, on run M6, band 29 at 0.619 V,
799.1 MHz).

.. list-table::
   :header-rows: 1

   * - figure
     - previous core
     - landed core
   * - estimate, free-running ring thermal line at 1 MHz
     - −90.17 dBc/Hz
     - −98.18 dBc/Hz
   * - estimate with the cycle-average current
     - −90.00 dBc/Hz
     - −97.95 dBc/Hz
   * - transient at the fitted density
     - −90.50 dBc/Hz
     - −97.48 dBc/Hz
   * - transient at four times the density, scaled back
     - −90.32 dBc/Hz
     - −97.55 dBc/Hz
   * - difference, transient less estimate
     - −0.34 dB
     - +0.70 dB
   * - CPU time
     - 978 s
     - 1150 s

Both power scales draw the same sequence, so their 0.19 and 0.06 dB apart are nonlinearity alone. A single
run of 480 periods gives the slope to about 15 % (0.6 dB), from synthetic random walks of about that
length and the same fit. The run without the currents keeps the draws' breakpoints, because with
its own time steps the ring ran 0.07 % slower and slipped from the noisy runs.

Drawn VCO core
--------------

The core is drawn by ``layout/vco_core.py`` with gdstk, on the kit's layers and with the rule
values of the kit's own device generators. ``layout/devices.py`` holds the layers, one table of rule
values and the primitives: the MOS routine, taps and guard rings, rppd and rhigh bodies with their
heads, the MIM capacitor, vias and straps. As in the kit's own device cells, one routine draws every
transistor of the core from its finger width, length and fingers. The fingers are given as a
pattern with a letter for each finger's device (``DAABBBBAAD`` for the op-amp pair), so that
interdigitated devices share one diffusion. A dummy (``D``) beside a device shares its end column and
has its gate tied to its outer column, and a dummy past a break (``|``) stands on its own diffusion
0.3 µm away. Every run of fingers of one device has its own gate bar above or below the diffusion,
and a bar raised to the second level passes over the others and joins all fingers of its device.
Each of the four blocks has its own file (``vco_cell.py``, ``band_dac.py``, ``opamp.py`` and
``core_bias.py``), which opens with the block's floorplan: the origins and pitches of its rows and
small tables of the tracks and columns that its nets run on, each named after its net and measured
from the row or the centre line it belongs to. Repeated structures, such as the delay cell's four
pairs, the DAC's units and switches and the drain nets of the bias mirrors, are drawn by loops over
tables. No spacing, enclosure or width that the kit's rules set is written outside the rule table,
and a tap that abuts another holds its contacts back from the joint. ``vco_core.py`` places the blocks as
subcells and routes the ring, bias and supply nets on its own named tracks above and below the row
and on columns at its right.

The five delay cells stand in one row in one orientation, the replica cells at both ends, so that
every ring stage sees the same neighbours. The ring is wired in a channel above the row: six metal4
tracks of equal length between two supply shields, each stage pin rising on metal3 through the
whole channel and dropping onto its own track with one Via3, so that every ring output carries the
same wire and the same crossings. The bias buses ``vbn``, ``vbf`` and ``vbp`` cross the row on
metal4 and leave it at the right, and the bias blocks, the zero resistor and the 1.1 pF MIM
capacitor sit under the row, the capacitor over its own area.

Matched devices are interdigitated in one orientation with dummy fingers at the row ends: the
op-amp pair as dummy AA BBBB AA dummy, its mirror as dummy A BB A dummy, the pairs of the delay
cell ABAB with the cell mirror-symmetric about its centre line, and the bias mirrors ABBA. The DAC
units form a 5 by 8 common-centroid array in a ring of dummy units, every bit point-symmetric
about its centre (the base is not, see "Lowest band on the extracted core"). Each block has a substrate ring
round its NMOS and an NWell with a well-tap ring round its PMOS.

DRC and LVS failures on the way:

* A strap placed beyond a drain strip landed on the gate bar's metal1 and shorted drain and gate.
  The straps are kept inside the strips' height.
* The rails of a tap ring drawn as four pieces left metal1 notches at the corners (M1.b). The
  ring's metal1 now covers each piece in full.
* The op-amp's end dummies, drawn with their gates on the rails and source and drain on the shared
  column, were counted as devices (4 NMOS against 3). A dummy that shares a column has its gate
  tied to that column as well, so that LVS drops it as shorted.
* A single finger at 0.13 µm leaves a gate bar narrower than its contact (Cnt.g), and a lone
  0.26 µm bar in the bias mirrors failed the poly enclosure of its contact (Cnt.d). Both got a
  0.3 µm poly patch under the contact.
* Small Via1 pads in the DAC broke the metal2 minimum area (M2.d), and were enlarged.
* A slot narrower than 0.22 µm beside a metal1 part wider than 0.3 µm over more than 1 µm breaks
  M1.e even where both sides are one shape. The DAC's dummy tie straps stood 0.2 µm below the next
  row's vss rail and the op-amp's end dummies 0.18 µm above the common-node bar, 25 slots that the
  kit's deck, with its shielded check, did not report. The straps now run up into the rail and the
  dummies' metal down onto the bar, both on their own net, and ``make wide-space`` counts such
  slots.
* The DAC's ``vdd`` port reaches no device, and an unshaped port is refused. It is a labelled
  metal1 square.
* Neighbouring resistor segments must either merge their implant and salicide-block layers or keep
  0.31 and 0.42 µm apart. The rhigh segments stand at a 1.36 µm pitch, where the layers merge.
* In the first assembly the replica cells' inputs were a net apart from ``v_low``, because the
  riser in the right-hand column had no Via3 onto the op-amp's track.

Fingers of the extracted devices
--------------------------------

Magic extracts each finger as a device of its own, with ``ng`` = 1 and ``pre_layout`` = 0. That
netlist costs ten devices for every one of the schematic: the ``pump`` bench's four oscillator
runs took 120 s of CPU at tt on it (run A4) against 14.5 s on a merged netlist (run A5).
The ``merge_fingers`` tool (``src/netlist``) therefore merges every group of fingers of one
subcircuit that share their model, gate, bulk, width, length and pair of source and drain nets into
one instance of one finger with ``m`` set to the number of fingers, in the order the first finger of
each group is met, and writes every other line as it was. The junction areas and perimeters are
summed on the merged device's drain and source and divided by ``m``, because they are given for one
copy. A finger drawn source first has its drain and source junctions swapped before they are summed.
``pre_layout`` stays as Magic wrote it, and the wiring capacitance is Magic's, unchanged. The core's
1106 fingers become 83 devices. Where one group holds fingers of two widths, as in the replica
cells' pairs, it becomes two devices, which LVS merges again as parallel devices. An input finger
with ``ng`` or ``m`` other than 1, or a netlist without a subcircuit, is refused.

The fingers are merged through ``m`` and not through ``ng``, because the kit's MOS model divides
its outer fringe capacitance by ``ng``. A device of ``m`` copies is simulated exactly as its
separate fingers, whereas one device of ``ng`` fingers keeps the fringe of one finger only. With
``pre_layout`` = 0 the model also shortens the gate overlap and the charge length. Setting
``pre_layout`` = 1 on a device of ``ng`` fingers brings its gate capacitance back to within 1.3 %
by chance, but its drain capacitance stays 8 % low. ``make device-caps`` measures this on the delay
cell's main pair (160u/0.13u NMOS, 16 fingers), drawn alone by the core's own ``mos`` routine with
a substrate ring and metal2 combs on source and drain, extracted by ``signoff extract`` and merged
by ``merge_fingers`` as the core is. The ``caps`` bench (``device_caps_bench`` in ``src/vcobench``)
reads Magic's netlist, the merged netlist and the schematic through the shared netlist reader and
writes each netlist of the table below from them. An AC run at 1 MHz at tt, with gate and drain at
0.6 V and source and bulk at ground, reads each capacitance from the current of the driven source
with every other node held, and a 100 fF capacitor read the same way checks the arithmetic. The
extracted rows include Magic's wiring of 6.5 fF on the gate and 26.0 fF on the drain, which the
schematic device does not have.

.. list-table::
   :header-rows: 1

   * - netlist
     - Cgg (fF)
     - Cdd (fF)
     - Cgg against (a)
     - Cdd against (a)
   * - (a) Magic's 16 fingers, ``pre_layout`` = 0
     - 203.85
     - 134.50
     - 1
     - 1
   * - (b) merged, ``m`` = 16, ``pre_layout`` = 0
     - 203.85
     - 134.50
     - 1.000
     - 1.000
   * - (c) schematic device, ``ng`` = 16, ``pre_layout`` = 1
     - 199.97
     - 97.19
     - 0.981
     - 0.723
   * - one device of ``ng`` = 16, ``pre_layout`` = 1
     - 206.49
     - 124.23
     - 1.013
     - 0.924
   * - one device of ``ng`` = 16, ``pre_layout`` = 0
     - 143.91
     - 103.68
     - 0.706
     - 0.771

Without the wiring, the schematic device has 1.013 times the gate and 0.896 times the drain
capacitance of Magic's fingers. The earlier merges wrote one device of ``ng`` fingers, first with
``pre_layout`` = 0, which lost 30 % of the gate capacitance and made the extracted core 4 to 10 %
faster than its schematic (runs Q and A15), and then with ``pre_layout`` = 1.

The ``core`` bench runs the netlist that the sign-off hands it and then the core's own schematic
(``band_dac``, ``vco_cell``, ``opamp`` and ``vco_core`` from ``spice/``), with the same loads and
bias, and prints the extracted over the schematic frequency of band 0 at 0.45 V and band 63 at
0.85 V. The larger of the two is the project's row ``core_ratio``, which must not exceed 1 at any
corner. Band 0 is counted over 40 ns, because on the extracted core it runs near 190 MHz at ss_hot,
where the bench's default window of 14 ns holds two rising edges only. The figures below are from
``signoff sim signoff/vco_core.toml core --corner C --samples 0`` with the merge through ``m``
(extracted layout and schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - band 0, extracted / schematic (MHz)
     - ratio
     - band 63, extracted / schematic (MHz)
     - ratio
     - CPU (s)
   * - tt
     - 205.99 / 257.08
     - 0.801
     - 1076.50 / 1283.80
     - 0.839
     - 48.6
   * - ss_hot
     - 191.69 / 239.89
     - 0.799
     - 964.18 / 1182.04
     - 0.816
     - 49.4
   * - ff_cold
     - 218.46 / 257.75
     - 0.848
     - 1193.72 / 1379.40
     - 0.865
     - 56.5

The extracted core runs 13 to 20 % slower than its schematic, which carries neither the wiring nor
the drain capacitance that the table above finds missing from its devices. The CPU time covers
both netlists, about half each. Band 63 still meets the specification's 800 MHz at every corner,
and band 0 stays below the 330 MHz aimed at for the lowest band.

Loop gain on the extracted core
-------------------------------

This entry describes the merged netlist that left device capacitance out (run Q), which ran faster
than the schematic. The extraction that keeps it runs slower, and the filter was sized again for it
(see the last paragraph of "Loop filter from the measured gain"). On the earlier netlist the extracted
core ran faster than the schematic, and its gain rose with it. At tt the band for
800 MHz moves from 29 to 26, and the ``loop`` bench's oscillator runs find 211.8 to 224.9 MHz/V over
the window on that band (run Q), against 204.2 to 214.9 MHz/V on the schematic before the core was
drawn (run Z), about 1.05 times. With the filter as built (R = 9.9 kΩ, C1 = 42.8 pF, C2 = 2.65 pF), the zero is at
1/(2π·R·C1) = 376 kHz and the pole at (C1 + C2)/(2π·R·C1·C2) = 6.43 MHz. Between them the open-loop
gain falls as 1/f, so a gain k times higher moves the crossover about k times higher. For k = 1.05
it moves from 1.2 to 1.26 MHz, and the phase there is atan(1.26/0.376) − atan(1.26/6.43) = 73.4° −
11.1° = 62.3°, less 4.5° for the detector's half-period delay and about 0.8° for a 2 ns replica
lag, so 57.0°. At 1.2 MHz the same sum gives 56.9°, because both crossovers lie near the maximum of
the phase at √(376 kHz · 6.43 MHz) = 1.55 MHz. The filter is therefore kept. At tt the model's
characterisation gives a highest gain of 232 to 289 MHz/V at N = 16 to 8, crossovers of 1.28 to
1.60 MHz and margins of 55.2 to 56.3° (run Q), and the smallest margin over every corner is 54.0° at
ff_cold.

Lowest band on the extracted core
---------------------------------

These runs are of the merged netlist that left device capacitance out. The first whole run on the
extracted core (run A9) missed ``model_lock_n8`` at ff_cold. Band 0
reached 335.8 MHz at 0.45 V and 403.8 MHz at 0.65 V there, above the 330 MHz aimed at for the
lowest band, so 400 MHz sat at the very bottom of the band set. Once the model's table was shifted
up by 0.3 band or more, the search checked band 0 at ``v_mid`` (0.682 V) at 421.8 MHz, found no
lower band and raised ``cal_fail``. The DAC's base is now 5 units instead of 6, 3 net of the
compensation copy, which takes band 0 down by two codes. At ff_cold band 0 then runs at 279.2 MHz
at 0.45 V, N = 8 locks on band 1 at every shift of the table from 0 to 0.9 band, and the highest
band still reaches 1517.5 MHz (runs A10 and A11). At ss_hot the bands span 249.7 to 1242.4 MHz
(run A12). The unit dropped from the array is the one at the second row's sixth column, which now
stands as a fill dummy, so the base group is no longer point-symmetric. That costs a constant
offset of every code, not a step error between codes.

Replica loop peaking near 300 kHz
---------------------------------

The second whole run on the extracted core (run A13) stopped the ``vco`` bench at tt, because the
replica loop's response at band 0 turned by 100.7° between two points of its sweep, 288 and
302 kHz, which the margin fit refuses. The loop gain there rises from 101 at low frequency to a
peak of about 7,600 at 299 kHz, and the phase swings with it. Every band shows the same feature at
250 to 350 kHz on the extracted core, with peaks of 2 to 20 times the low-frequency gain, and the
schematic shows it too, at about twice the low-frequency gain (``vco`` bench at tt on the
schematic, 250 to 320 kHz). Its cause was not found. A second path around the swing loop through
``vbn``, whose line is held only by the 200 kΩ filter and the tails' gates, is the likely
candidate, but no run isolated it. The loop gain stays far above unity through the peak, so the
unity crossing near 70 to 90 MHz and its margin are not moved by it. The sweep now takes 200 points
a decade instead of 50, which resolves the peak (largest turn 38.7° at band 0, run A14), and the
fit's limit of 60° a step is kept.

Run time of the whole sign-off
------------------------------

Run Q2 took 34.1 minutes on 8 cores against the 30 aimed at. Its ``spec`` group took 1276 s, the
length of one corner's ``loop`` bench (1120 s of CPU at ff_cold) started 140 s in, once the ``vco``
bench's corners and mismatch samples had freed their slots. Its faults took 596 s, because the
sign-off runs a fault's bench one corner at a time on one job, and the ``pump_dn_group_enable``
fault's ``model`` bench took 278, 131 and 179 s at tt, ss_hot and ff_cold with every simulation
after the last.

The benches now run their independent simulations side by side, each with one ngspice thread
and its own CPU time from ``wait4``. The ``model`` bench runs its five block decks and the tail bias
sweep three at a time, then each group of anchors, then the noise estimate's eight core points.
The ``loop`` bench runs its two band runs and the two halves of the preset band's curve in pairs,
and the model's pump, detector and filter decks beside the transistor loop. The ``core`` bench runs
its four transients at once. The figures do not change: the ``model`` bench at tt (run F4) printed
run Q2's lines exactly, and the ``loop`` bench at tt (run F5) its settling, power, static error and
agreement. The ideal logic cases run as four ctest shards, and ``make tools`` and ``make test`` use
every core.

Run F1, with the ``vco`` bench's anchors side by side as well, took 31.1 minutes, with the faults
down to 370 s. The ``vco`` bench at ff_cold then spent 249.6 s of CPU, over its 240 s, because its
anchors ran beside ten mismatch samples on a full machine. It runs its anchors one at a time
again, since its slots are taken anyway. Run F2 took 31.0 minutes (112 s before the sign-off, the
``spec`` group 1423 s, the faults 330 s). Its benches spent more CPU than those of run F1 on the same
work: 1244 s for the ``loop`` bench at ff_cold and 277 s for the ``vco`` bench there, against 1120
and 229 s in run Q2. The ``vco`` bench at ff_cold took 230.9 s alone on the machine straight after
(run F6), so a bench's CPU time moves by about 10% with the machine's load. The ``loop`` bench has
no margin for that. Its two transistor runs depend on each other, because the run from rest
starts where the step run settled, so shortening it means a shorter run, which was not tried.

Crossings
---------

The sign-off corners pair slow devices with heat and fast devices with cold, each with the passives
at the same end. The specification's ranges also allow four crossings, and ``make crossings`` runs
each block's shortest bench once at each of them, outside CI, from ``benches/crossings.toml``:

=====================  ==========  ======  =======  ================
crossing               devices     supply  temp     res and cap
=====================  ==========  ======  =======  ================
``ss_cold``            ss          1.14 V  −40 °C   typical
``ff_hot_low``         ff          1.14 V  125 °C   typical
``tt_passives_wcs``    tt          1.2 V   27 °C    wcs
``tt_passives_bcs``    tt          1.2 V   27 °C    bcs
=====================  ==========  ======  =======  ================

The ``divider``, ``codes``, ``pump`` and ``vco`` benches run three at a time, and the ``core`` and
``model`` benches, which run their own simulations three side by side, one at a time after them.
``scripts/crossings.py`` reads each row's figure from the bench's own log and judges it against the
row of the sign-off's configuration. A run that fails or leaves a row's figure out fails the
target, and a missed row is printed. The ``loop`` bench (about 20 CPU minutes a crossing) was not
run.

Run CR1 is ``make crossings`` on commit 1b07185 (the benches and netlists of f509f0d), from 01:20
to 02:04 UTC on 2026-12-24, on three of the eight shared cores, with the rows judged by
``scripts/crossings.py`` of adab9a8. Every bench simulates the extracted core, as in the
sign-off's configuration (whose printout labels the figures "schematic"), and the ``core`` bench
runs the core's own schematic beside it.

.. list-table::
   :header-rows: 1

   * - bench
     - row (limit)
     - ``ss_cold``
     - ``ff_hot_low``
     - ``tt_passives_wcs``
     - ``tt_passives_bcs``
   * - ``core``
     - ``core_high`` (at least 800 MHz)
     - —
     - 1167, met
     - 1041.54, met
     - 1170.64, met
   * - ``core``
     - ``core_ratio`` (at most 1)
     - —
     - 0.8537, met
     - 0.8303, met
     - 0.84, met
   * - ``divider``
     - ``divider_count`` (at most 0 edges)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - ``codes``
     - ``codes_joined`` (at most 0 codes)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - ``pump``
     - ``reference_spur`` (at most −32 dBc)
     - —
     - −56.26, met
     - −58.69, met
     - −56.45, met
   * - ``vco``
     - ``vco_low`` (at most 400 MHz)
     - —
     - 245.86, met
     - 205.5, met
     - 224.14, met
   * - ``vco``
     - ``vco_high`` (at least 800 MHz)
     - —
     - 1166.77, met
     - 1040.75, met
     - 1170.09, met
   * - ``vco``
     - ``vco_overlap`` (at least 10 %)
     - —
     - 83.58, met
     - 82.23, met
     - 81.11, met
   * - ``vco``
     - ``vco_drift_margin`` (at least 0 %)
     - —
     - 1.92, met
     - 1.25, met
     - 2.08, met
   * - ``vco``
     - ``vco_supply_step`` (at most 1 %)
     - —
     - 1.881, missed
     - 0.983, met
     - 0.818, met
   * - ``vco``
     - ``replica_gain`` (at least 35 dB)
     - —
     - 33.78, missed
     - 44.51, met
     - 41.98, met
   * - ``vco``
     - ``replica_unity`` (at least 45 MHz)
     - —
     - 38.5, missed
     - 85.31, met
     - 70.19, met
   * - ``vco``
     - ``replica_margin`` (at least 60 deg)
     - —
     - 82.32, met
     - 63.21, met
     - 73.51, met
   * - ``vco``
     - ``replica_lag`` (at most 3.5 ns)
     - —
     - 3.61, missed
     - 1.937, met
     - 2.065, met
   * - ``vco``
     - ``tail_headroom`` (at least 50 mV)
     - —
     - 173.3, met
     - 169.8, met
     - 110.7, met
   * - ``model``
     - ``model_lock_n8`` (at least 1)
     - —
     - 1, met
     - 1, met
     - 1, met
   * - ``model``
     - ``model_lock_n16`` (at least 1)
     - —
     - 1, met
     - 1, met
     - 1, met
   * - ``model``
     - ``phase_margin`` (at least 50 deg)
     - —
     - 53.32, met
     - 56.45, met
     - 54.54, met
   * - ``model``
     - ``jitter`` ()
     - held at tt only
     - held at tt only
     - held at tt only
     - held at tt only
   * - ``model``
     - ``jitter_stretch`` ()
     - held at tt only
     - held at tt only
     - held at tt only
     - held at tt only
   * - ``model``
     - ``reference_loss_flag`` (at most 2 periods)
     - —
     - 1.243, met
     - 1.235, met
     - 1.241, met
   * - ``model``
     - ``reference_loss_hold`` (at most 5 %)
     - —
     - 2.488, met
     - 1.881, met
     - 2.87, met

A dash marks a figure that the bench did not print because its run failed. The CPU time in seconds
is that of ``signoff sim`` with every simulator run of the bench, 4503 s for the whole set:

.. list-table::
   :header-rows: 1

   * - bench
     - ``ss_cold``
     - ``ff_hot_low``
     - ``tt_passives_wcs``
     - ``tt_passives_bcs``
   * - ``core``
     - 64
     - 57
     - 63
     - 61
   * - ``divider``
     - 76
     - 56
     - 66
     - 57
   * - ``codes``
     - 103
     - 85
     - 82
     - 86
   * - ``pump``
     - 16
     - 53
     - 62
     - 71
   * - ``vco``
     - 1137
     - 247
     - 281
     - 242
   * - ``model``
     - 1204
     - 115
     - 110
     - 110

The ring stops at its low bands at ``ss_cold``. In the ``core`` bench band 0 at 0.45 V gave no
edge from 35 to 75 ns, in the extracted core and in the schematic alike, while band 63 at 0.85 V
ran (about 1044 MHz extracted and 1288 MHz in the schematic, read from the waveforms, since the
bench printed no figure). The ``vco`` bench failed on the same anchor. A development run of its
deck over 300 ns showed the ring oscillating with a falling amplitude for 17 ns and then resting at
its balanced point, with ``o1p`` and ``o1n`` both at 0.952 V, to the end. At band 24 and 0.65 V,
in the ``pump`` bench's gain search, the ring rests at that point from about 3.5 to 8.5 ns before it
starts, and ``clk_out``, low from 0.8 ns, rises again only at 11.5 ns, so the bench's 12 ns window
holds fewer than two edges. Over 80 ns it then runs at about 600 MHz (development run), so the
``pump`` bench's failure there comes from the same weak start. The ``vco`` bench's DC band sweep
at ``ss_cold`` needed source stepping at the start of every sweep and a transient operating point
once, and took about 18 of the run's 19 CPU minutes.

The ``model`` bench at ``ss_cold`` failed in its characterisation. The operating point of the
filter deck (``model_filter.sp``) did not converge with ``vctrl`` forced to 0.65 V, because gmin
stepping, source stepping and the transient operating point all failed, with ngspice naming the
inner node of a kit tie cell (``xtie_high.net3``). The same characterisation's oscillator DC sweep
ran for about 15 minutes, as slowly as in the ``vco`` bench. Whether the ring's stop at band 0 would also have
failed this bench was not reached. At the other three crossings every ``model`` row was met. The
jitter rows hold at tt only, and the bench does not estimate jitter elsewhere.

At ``ff_hot_low`` the ``vco`` bench misses four rows. After the supply rises from 1.14 to 1.2 V the
frequency is still 1.72% low at the end of the 60 ns record, and 1.88% high after the fall, so the
departure is a shift that lasts through the record rather than a short transient. The replica loop
gains 34.81 dB at band 7 and 33.78 dB at band 35, with a unity gain of 38.5 MHz at band 7, and the
lag is 3.61 ns against 3.5. The log gives these figures but not their cause, which was not
examined further.

No circuit was mended for these runs. The stop at the low bands at ``ss_cold``, the late start in
the ``pump`` bench there and the four misses at ``ff_hot_low`` stand as they are, each listed with
its figure in the pending list under a key of its own, and so is the ``model`` bench's failed
operating point at ``ss_cold``.

Sizing tables
-------------

``make tables`` builds the gm/ID and delay tables into ``build/tables`` at tt, ss_hot and ff_cold.
``gmid_table`` sweeps the gate of a 1 µm sg13_lv_nmos and sg13_lv_pmos at every length used in
``spice/`` (0.13 to 2 µm) in 5 mV steps, with the drain at half the supply and source and bulk on
ground. It writes the drain current per µm, gm/ID, gds, gm/gds, the gate capacitance with the
overlap and fT. ``delay_table`` runs the three-stage ring of ``vco_cell`` with the output buffer
and its two dummies as in the analog top, 5 fF of wire on every ring output and an extra load of
0, 40 or 85 fF on each. The band tails sit on a diode copy of themselves that carries the set band
current, and the fine tails on the core's own fine path, read from ``vco_core``, with ``vctrl`` at
``v_mid`` (13/24 of the supply, so 0.65, 0.6175 and 0.6825 V). ``vbp`` is where one stage with its
inputs and tied outputs at ``v_low`` comes down to ``v_low``, and each row gives the fine and total
tail current of that stage, the frequency and the delay per stage. The 85 fF column stands for the
84.3 to 84.7 fF of extracted wiring on each ring output of the drawn core (run Q, 84.4 to 84.9 fF in run F2).

The figures below are from ``make -j2 tables`` at 9a6566f (2026-12-23, 22:50 to 22:52 UTC,
128 s of CPU), which gave the same files as a first run at b8109bd. The tables and the operating
point below are from the schematic. The bias currents are from a development operating point of
the core's schematic with the bias and the swing reference at band 39 and ``vctrl`` = 0.638 V, tt
(b8109bd), the band and control voltage for 800 MHz in the ``vco`` run at 345f611 named below. The
pump units are taken at their
design current of 7.5 µA. Each gm/ID is read from the table of the device's own length at its
current per µm. The operating point's own gm/ID is given beside it, and differs by up to 6%
because the table holds the source on ground and the drain at half the supply. No size below was
set by a table alone. Each row gives where the chosen size and current place the device, and what
set the size according to the netlist's comments and these notes.

.. list-table::
   :header-rows: 1

   * - block and device
     - W/L (µm)
     - current (µA)
     - µA/µm
     - gm/ID, table (1/V)
     - gm/ID, operating point (1/V)
     - what set the size
   * - delay cell, main pair ``xm1``, ``xm2``
     - 160/0.13
     - 566
     - 3.54
     - 16.9
     - 17.6
     - the ring's thermal noise, with the cells at four times the earlier width and current
       ("Quieter oscillator")
   * - delay cell, auxiliary pair ``xm3``, ``xm4``
     - 32/0.13
     - 76.5
     - 2.39
     - 18.8
     - 19.3
     - one fifth of the main pair, because a larger one stops the start-up ("Auxiliary pair
       polarity")
   * - delay cell, cross-coupled pair ``xm5``, ``xm6`` (PMOS)
     - 16/0.26
     - 13.2
     - 0.83
     - 18.9
     - 18.4
     - strong enough to regenerate an edge and small enough to let it go
   * - delay cell, loads ``xm7``, ``xm8`` (PMOS)
     - 128/0.52
     - 629
     - 4.91
     - not read
     - 7.3
     - twice the short length at the same W/L, for flicker noise ("Quieter oscillator"). The
       loads are in triode at the crossing, where the table does not apply.
   * - delay cell, band tail ``xm9``
     - 768/2
     - 1125
     - 1.47
     - 12.7
     - 12.9
     - twice the band diode and the length for flicker noise, with its headroom checked by the
       ``tail_headroom`` row
   * - delay cell, fine tail ``xm10``
     - 48/0.26
     - 159
     - 3.32
     - 16.7
     - 17.2
     - twice the fine diode, short so that the fine line stays fast
   * - fine device ``xmf``
     - 32/0.5
     - 79.4
     - 2.48
     - 16.1
     - 16.3
     - gm well above 1/R of its 3.4 kΩ source resistor, 1.28 mS from the table, 4.4 times 1/R
   * - replica, ``xcell1``, ``xcell2``
     - as the delay cell
     - 566 (main pair)
     - 3.54
     - 16.9
     - 17.6
     - whole copies of the delay cell, for matching
   * - replica amplifier, input pair
     - 32/1
     - 37.6
     - 1.18
     - 17.0
     - 17.3
     - flicker noise, which reaches every stage through ``vbp``
   * - replica amplifier, tail
     - 16/1
     - 75.4
     - 4.71
     - 10.4
     - 10.4
     - eight units of the bias mirror, the current for a 45 MHz swing loop
   * - band DAC, unit ``xbase0``
     - 1/1
     - 7.44
     - 7.44
     - 8.6
     - 8.6
     - the unit of the ``i_ref`` mirror, for matching
   * - pump, DN unit
     - 1.35/1
     - 7.5
     - 5.56
     - 9.7
     - not run
     - 7.5 µA behind its source switch and group enable ("Pump unit current and matching")
   * - pump, UP unit (PMOS)
     - 6/0.5
     - 7.5
     - 1.25
     - 13.9
     - not run
     - W/L of 12, whose low Vsg keeps a reversed unit off
   * - bias, diode ``xm1``
     - 8/1
     - 37.4
     - 4.68
     - 10.4
     - 10.4
     - four of the mirrors' 2 µm unit
   * - bias, PMOS ``xp1``
     - 40/2
     - 37.4
     - 0.94
     - 9.2
     - 8.7
     - about 0.55 V of Vsg at 40 µA (0.538 V in the table at this density), the length for supply
       rejection
   * - bias, ``xm2a`` to ``xm2d``
     - 4 × 8/1
     - 9.3 each
     - 1.16
     - 17.1
     - 17.1
     - k = 4 against ``xm1``

No size of the detector or of the output buffer was taken from a table. The detector is logic of
small gates with an rhigh and cap_cmim reset delay. The buffer's input pair (1.5/0.13 µm) switches
between about 100 and 500 µA over the ring's swing, and its sizes follow from its load on the ring
and from duty balance, which a small-signal figure does not describe.

The delay table gives the total tail current per stage that the ring needs for 400 and 800 MHz,
a delay per stage of 417 and 208 ps. The fine tail carries 156 to 171 µA of it at tt, 129 to
143 µA at ss_hot and 211 to 226 µA at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - 400 MHz, no extra load (µA)
     - 400 MHz, 85 fF (µA)
     - 800 MHz, no extra load (µA)
     - 800 MHz, 85 fF (µA)
   * - tt
     - 450
     - 591
     - 1060
     - 1337
   * - ss_hot
     - 459
     - 586
     - 1045
     - 1300
   * - ff_cold
     - 487
     - 673
     - 1132
     - 1441

The operating point above gives 1285 µA per stage at the band for 800 MHz at tt. The ``vco`` bench
on the extracted core at tt reads 412.1 MHz at 559 µA and 797.2 MHz at 1265 µA (``signoff sim
signoff/velring.toml vco --corner tt --samples 0`` at 345f611). At the same frequency the drawn
ring therefore needs 5 to 9% less current than the 85 fF column, as if each output carried less
than 85 fF to ground. How much of this comes from the coupling between the ring's own tracks and
how much from the junctions of the layout was not separated by a run. At ff_cold with 100 µA in
the band tails and 40 fF the ring ran at 191 MHz with a 0.77 V swing, against 295 MHz and 0.67 V
without the load, which is out of line with the other points. Its waveform was not examined
further.

Runs of the earlier designs
---------------------------

The runs below made the figures of the earlier designs that these notes cite, each named by command,
commit and time (2026-12-22, UTC). Runs U and S are whole CI runs of those designs.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
     - time
     - source
   * - U
     - whole ``.ci/run`` in a clean clone, empty HOME
     - 225fcc9
     - 18:38 to 19:03
     - schematic, model characterised from it, and the logic
   * - S
     - whole ``.ci/run`` in a clean clone
     - 5ba4243
     - 08:19 to 09:03
     - schematic, model characterised from it, and the logic
   * - V
     - ``signoff sim signoff/velring.toml vco --corner C --samples 0``
     - bench of 1d3f5d0, ``spice/`` of 3166833
     - 06:50 to 07:07
     - schematic
   * - VS
     - the same at tt, one mismatch sample at a time (``SIGNOFF_SEED`` 1 to 10)
     - the same
     - same session
     - schematic, mismatch
   * - P
     - ``signoff sim signoff/velring.toml pump --corner C``
     - 48e18d1 (tt), c173b5a (ss_hot), b5af9f5 (ff_cold), pump as 0e3af01, filter as 03995a7, ``swing_ref.sp`` between 004fabb and 3166833
     - 06:52 to 06:57
     - schematic
   * - D
     - ``signoff sim signoff/velring.toml divider --corner C``
     - deck of e739383
     - 06:22 to 06:25
     - schematic
   * - M1
     - ``signoff sim signoff/velring.toml model --corner tt,ss_hot,ff_cold -j 2`` in a clean clone
     - 3d1e98c (filter before its resize)
     - 06:35 to 06:50
     - model, characterised
   * - M2
     - ``signoff sim signoff/velring.toml model --corner C`` in an export
     - b5af9f5 (resized filter, ``swing_ref.sp`` before 3166833)
     - 06:55 to 07:23
     - model, characterised
   * - G
     - ``signoff sim signoff/velring.toml logic --corner tt``
     - RTL and bench of 2a2e5be, again in an export of 086ae36, and at 4ec9bb1 for the 384-cycle ``SETTLE`` and its six park cases
     - 06:34 to 06:39
     - RTL, model with the architecture's typical parameters
   * - J
     - ``noise_bench --parameters FILE`` at tt in an export, loop parameters typed in from a tt characterisation
     - 6032eed
     - 07:23 to 07:27
     - schematic noise and sensitivities, model loop
   * - C
     - ``signoff sim <copy of the configuration with a codes entry> codes --corner C``
     - f067b5d
     - by 07:35
     - schematic, logic in Icarus
   * - K
     - ``characterise()`` alone at each corner, called outside the bench with the corner headers of the tables
     - b08ae0b with the blocks of 3a7b640
     - 07:28 to 07:37
     - schematic
   * - L1
     - ``benches/loop.sp`` filled by the ``loop`` bench's code with the corner's header lines as ``signoff sim`` writes them, run outside ``signoff``
     - 733bbdd (tt, ff_cold), 03995a7 (ss_hot)
     - 07:19 to 07:57
     - schematic, and model for the agreement
   * - L0
     - whole ``.ci/run`` in a clean clone
     - 89d146f
     - before the redesign
     - schematic, first-cut oscillator, pump and filter
   * - J1, J2, J3
     - ``noise_bench --parameters FILE`` at tt, the parameters from a tt ``model`` run of e94a95a, with the core netlists of e94a95a (J1), with the quieter references (J2) and with the four-cell replica as well (J3, the design of run U)
     - e94a95a and its working copies
     - 16:45 to 17:01 on 2026-12-22
     - schematic noise and sensitivities, model loop
   * - P2
     - ``signoff sim signoff/velring.toml pump --corner C``, and ``loop --corner ss_hot`` once
     - 9728a99 to b6f109c on the references of e94a95a
     - 17:00 to 17:45
     - schematic
   * - V2, M3, L2
     - ``signoff sim signoff/velring.toml vco --corner C --samples 0``, then ``model`` and ``loop`` at every corner, on the J3 netlists
     - working copy of e94a95a with the J3 core
     - 16:53 to 17:22
     - schematic, and model characterised from it

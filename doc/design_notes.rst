Design notes
============

Each entry records a design failure met while the first closed loop was built, with its cause and
its fix. Figures are from schematic simulations with junction areas and estimated wire loads at the
typical corner unless a corner is named, and none is from the model or an extracted layout. Each
entry names the bench that gave its figures. The ring, auxiliary-pair, buffer and lowest-band
entries and the filter's capacitance check come from development runs whose decks are not kept in the
repository, so those figures cannot be rerun as they stand.

Bring-up order
--------------

The loop was first closed at tt on the behavioural blocks in ``spice/behavioural/`` (``make
behavioural``), which locked at 800 MHz with a worst error of 9 ps over the last 20 cycles. The
``loop`` bench at tt then locked in three further steps. With the ring, its references, the
buffer and the dividers on transistors, the behavioural detector and pump and a filter of ideal
elements, it locked with a static error of 7.7 ps. With the transistor filter added it locked in
0.76 µs with 4.7 ps. With the transistor detector and pump it locked as in the README's results.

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
cross-coupled pair on at the crossing. The ring starts at every corner, the single-ended swing is
about 0.3 to 1.15 V, and the frequency is close to linear in tail current (about 1.1 MHz/µA from
200 to 750 µA).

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

Lowest band at low tail current
-------------------------------

Band 0 with ``vctrl`` at 0.45 V (about 165 µA a tail) did not start at tt in a 40 ns run, while it
ran at 0.85 V. The stage gain falls with current because the load moves toward saturation. This
limits the low end of the range and belongs to the ``vco`` bench, which is not built yet.

Loop filter from the measured gain
----------------------------------

The filter is sized from the measured oscillator gain, not from the plan's nominal 100 MHz/V. The
``loop`` bench at tt finds band 34 for 800 MHz at 0.61 V, with a local gain of 93.5 to
100.0 MHz/V across the window and about 97 MHz/V at the lock point. The filter is sized for
Icp = 60 µA, and the ``charge`` bench of the finished pump measures 60.8 µA up and 60.1 µA down at
M = 8 with ``vctrl`` at 0.65 V. Both figures are from the ``.ci/run`` of the README's results.
With N = 16, the zero at 375 kHz
and the pole at 6.0 MHz (16 apart), the open-loop gain

    G(s) = Icp·Kvco·(1 + s/ωz) / (N·s²·Ct·(1 + s/ωp))

has unit magnitude at 1.2 MHz for a total capacitance Ct = 21.0 pF. Then C2 = Ct·ωz/ωp = 1.31 pF,
C1 = 19.7 pF and R = 1/(ωz·C1) = 21.5 kΩ. The phase margin is
atan(1.2/0.375) − atan(1.2/6.0) = 72.6° − 11.3° = 61.3°, less 4.3° for the detector's half-period
delay at 50 MHz, so 57°. Over the measured gain range of the preset band (0.97 to 1.04 of the
value used) the crossover moves by under 5% and the margin by under 1°.

The rppd resistor is 81.7 µm long at 1 µm width. C1 is four cap_cmim squares of 57.3 µm. C2 is a
28.8 µm cap_cmim of 1.25 pF, because the gates, drains and wiring on ``vctrl`` add an estimated
60 fF.
A run of the filter alone gives 21.0 pF at 10 kHz at tt, 23.1 pF at ss_hot and 18.9 pF at ff_cold.

Detector reset width
--------------------

The first detector held ``up`` and ``dn`` together for 770 ps at tt, and the width at ss_hot was
1.9 times that at ff_cold, so no single delay fitted the 250 to 500 ps window. Gate delays with
5 fF of wire on every net made up most of the reset loop. The output drivers were taken off the
loop, the NAND and inverter were replaced by a NOR of the active-low states, and an rhigh resistor
into a small cap_cmim now sets most of the delay. With rppd the RC delay still moved too much over
corners, and rhigh, whose negative temperature coefficient offsets its slow corner, brought the
ss_hot to ff_cold ratio of the RC part from 1.45 to 1.24. The ``detector`` bench gives 369 ps at
tt, 443 ps at ss_hot and 293 ps at ff_cold.

Detector complement skew
------------------------

Taking ``upb`` through a pass gate while ``up`` went through an inverter left 48 ps between the
two, enough to turn a pump unit's switch and its clamp on together. A weak cross-coupled pair
between the two drive nodes and resized pre-drivers bring the skew under 10 ps at every corner.

Detector start-up state in its bench
------------------------------------

The detector can power up with ``dn`` set. With both inputs at the same frequency it then reads a
2 ns lag as an 18 ns lead for the whole run. The ``detector`` bench gives the reference one edge
of its own before the feedback starts.

Pump unit current and matching
------------------------------

The first pump used 1u/1u NMOS units with their drains on ``vctrl`` and PMOS units on a local
mirror, each unit with its own source switch and clamp. Its ``charge`` bench gave 50.4 µA instead of
60 µA at tt, because the narrow DN switch and a unit drain at 0.65 V against the reference's 0.75 V
both cut the unit current. UP and DN differed by 7.6% at tt and 9.8% at ss_hot across 0.45 to
0.85 V, since the DN unit current rose about 10% over the window and the PMOS unit fell 3 to 5%.
A stacked DN unit improved the match but its unclamped middle node drifted from cycle to cycle.

Each unit now has a cascode biased from the pump's own diodes, and each side has one shared source
node with one switch and one clamp to the opposite rail, which cuts the switched capacitance. The
NMOS unit is 1.24u/1u so that it carries 7.5 µA at its lower drain voltage. The ``charge`` bench
gives 60.1 µA down and 60.8 µA up at tt and a worst mismatch of 2.4% at any corner.

Pump charge at ss_hot
---------------------

At 125 °C an off UP unit conducts in reverse from ``vctrl`` through its cascode, and an off DN unit
leaks at the bottom of the window. At ss_hot the net charge a cycle is 1.12 fC at 0.45 V and
−2.11 fC at 0.85 V, against 1 fC. A wider PMOS unit halved the leakage, and a still wider one with
a larger cascode added middle-node charge and cycle-to-cycle drift, so it was taken back. The miss
stays open.

Detector state at the start of the loop bench
---------------------------------------------

The first transistor loop run drove ``vctrl`` from 0.61 V to 1.02 V before the first reference
edge. The detector came out of the operating point with ``up`` set, and the pump ran for the
whole 17 ns before the first edge. The loop bench now starts the detector cleared and armed by
initial conditions, as it does the divider.

Phase step of the loop bench
----------------------------

With the detector cleared at the start, the tt loop run of the README's results measured a first
detector error of 1.900 ns. The same bench on the same netlist with ``--first-error-ns 1
--stop-us 1.2``, which places the reference 1 ns later and stops early, measured 0.900 ns, so the
error moved by exactly the 1 ns shift. That run also locked (inside 200 ps from 0.22 µs, 1196 s of
CPU). An earlier pair of runs with the first pump gave 1.900 and 0.900 ns as well.

Transient failure at ss_hot
---------------------------

One ss_hot loop run stopped at 1.017 µs with a time step too small at the branch of the bench's
logic supply, 0.4 µs after a reference edge. The cause was not found. The bench supply of the tie
cells and load buffers now has 1 Ω of series resistance and 10 pF of decoupling, and the rerun at
ss_hot went through. That rerun wrote several points whose times were equal to the eight digits of
``wrdata``'s default, and the loop bench's reader stops on a time that does not increase, so the
decks now write 15 digits.

Slow settling at ss_hot
-----------------------

At ss_hot the preset band (52) has a local gain of only 28.5 to 56.6 MHz/V, and the first pump gave
41 µA there, so the loop gain was about a third of its value at tt. The error crossed zero at
0.6 µs, undershot to −474 ps and was still at −74 ps after 2 µs. The closed-loop run is now 3 µs.
With the cascoded pump (53 µA at ss_hot) the loop settles inside 200 ps at 1.42 µs there. The fine
device's gain at the slow corner belongs to the ``vco`` bench.

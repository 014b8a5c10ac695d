Design notes
============

Each entry records a design failure met while the first closed loop was built, with its cause and
its fix. Figures are from schematic simulations with junction areas and estimated wire loads at the
typical corner unless a corner is named.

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

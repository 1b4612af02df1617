FTFN current follower
=====================

Polarity and noise
------------------

A regulated common-gate input followed by a single current mirror into Z inverts:
current into W lowers the common-gate device's current, and the mirror copies that
into Z. A second mirror restores the sign but adds two more degenerated sources, and
at 12.5 uA and 0.3 V each the six sources sum to about 2.2 pA/rtHz at fast_hot.

We fold instead. The NMOS common-gate device (source W, gate WG) draws its current from
a node (fold) that a degenerated PMOS source feeds, and a PMOS cascode carries the
difference from fold into Z. Current into W then raises the current into Z, and only
three sources make noise (W sink 7.5 uA, fold source 20 uA, Z sink 5 uA).

Fold headroom
-------------

The fold source and the cascode are stacked under VDD above Z. At slow_cold Z reaches
1.14 V during calibration, which leaves 0.48 V for the degeneration and both devices.
With 0.27 V of degeneration the fold source sat at a Vsd of 0.11 V at tt, its output
resistance fell to 180 kohm, and the current gain lost 1.7 % with 0.7 degrees of extra
lag at 1 MHz (scratch bench ftfn_ac, tt). The degeneration was then set to 0.2 V, the cascode
gate sits 0.4 V plus a Vsg below VDD, and its gate line carries 0.8 pF, because the
line otherwise followed the fold node through the cascode's Cgs. The gain is 0.995 to 0.998
and the lag of the current gain is 0.59 to 0.64 degrees over the three corners,
against a target of 0.2 degrees. About 0.3 degrees of it comes from the input impedance
(300 to 460 ohm) against W's load and the rest from the fold node.

W reference
-----------

A W reference made as a resistor drop (5 uA in 140 kohm) rises with the sheet
resistance at slow_cold, while the common-gate device's Vgs (0.73 V with body effect)
rises too. WG then needed 1.55 V at 1.62 V, which leaves no room for the amplifier's
PMOS load. The reference is now 0.4 VDD from a divider behind a 100 kohm and 3.2 pF
filter, so W is 0.64 V at slow_cold, 0.71 V at tt and 0.79 V at fast_hot.

For noise the fold source later went to 160/0.5 with 0.24 V of degeneration, and the W and Z
sinks to 0.4 V (see the noise note). The current gain at 1 MHz is then 0.9959, 0.9967 and
0.9933 with 0.66, 0.73 and 0.66 degrees of lag at tt, slow_cold and fast_hot, against 0.58,
0.63 and 0.59 degrees before (scratch bench of the FTFN alone with Z held at VREF). W's
input impedance at 1 MHz is 300, 480 and 303 ohm there (mixer stand-in on W, no tone DAC).

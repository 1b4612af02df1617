Logic clocked twice through the bridge
======================================

The first whole-circuit calibration at tt ended 22 us after reset release
instead of 44 us. Every bit lasted 24 clocks rather than 48.

Cause
-----

The clock reached the logic through an ``adc_bridge`` with a band between
its thresholds (0.35 and 0.65 VDD). With the clock's real edges through
200 ohm into the phase detector's inverter, a time point fell inside the
band on each edge, so the bridge gave an unknown level there. Icarus takes
0 to x and then x to 1 as two rising edges, so the logic ran at twice the
clock. A bench with 1 ns ideal edges never hit the band and hid this.

Fix
---

The bridge into the logic has one threshold at VDD/2 and no band. A
standalone d_cosim deck with 20 ns edges showed the double clock with the
band and the correct 44.1 us without it.

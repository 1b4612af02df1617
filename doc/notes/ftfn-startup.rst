FTFN bias filters and power-up
==============================

The first power-up run with reset held (``startup`` bench, tt) settled in
34.7 us after VDD reached 90 %, against the 20 us limit. Z sat near 0.65 V
for 12 us and X then drifted for another 20 us.

Cause
-----

The FTFN low-passes the gate lines of its W, Z and fold sources through
1 Mohm and 5 pF, because unfiltered bias diodes put about 20 pA/rtHz on Z
at 1 MHz. Those 5 us time constants start from zero at power-up, so the
follower had no bias for the first microseconds, and the current into Z
(and with it X) kept moving while the lines settled to the last millivolt.

Fix
---

PRE now reaches the FTFN, and a transmission gate across each filter
resistor shorts it while PRE is high, as the bias block and the phase
detector already do for their filters. PRE stays high through reset and
the quiet wait after release, so the filters are settled before the first
trial. The same run then settled in 7.6 us. Core and FTFN gained a PRE
port for this.

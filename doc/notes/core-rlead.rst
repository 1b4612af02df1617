Core lead resistor and C1
=========================

With Rlead at 505 ohm (2 degrees of lead at 1 MHz) the core at the nominal code still
lagged by 4.2 degrees from Z to X at tt, and the bandwidth was 374 kHz. The OTA's O-
output lags 4.2 degrees at 1 MHz on its own, and the follower another 1.8 degrees,
against the 1 degree that the plan gave the follower. Rlead is now 1.67 kohm
(w = 5, l = 24.5), which leaves 0.16 degrees of lag at tt.

The residual moves with the OTA's lag over the corners: 1.26 degrees of lead at
slow_cold and 1.8 degrees of lag at fast_hot, from Y/Z phases of 93.4 and 90.0 degrees
against 91.6 at tt (scratch bench cac).

With C1 at 15 pF of MIM the bandwidth at tt, once the phase was cancelled, was
433 kHz, which puts 18.4 pF on Z. The OTA's input array and the FTFN's Z devices add
about 3.4 pF, so C1 is now 12.8 pF (80 by 80 um) and the bandwidth is 487 kHz at tt,
425 kHz at slow_cold and 556 kHz at fast_hot.

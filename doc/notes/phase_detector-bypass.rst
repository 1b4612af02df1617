Precharge bypass at slow_cold
=============================

The first whole sign-off run (``startup`` bench, slow_cold) gave no
settling time, because the phase detector's reference was still moving at
the end of the 45 us run. REF rose from 0.80 V at 10 us to 0.922 V at
45 us while Z sat at 0.925 V.

Cause
-----

The transmission gates that short the low-pass while PRE is high had their
PMOS wells at VDD. At 1.62 V and -40 C a signal near 0.9 V leaves the NMOS
below threshold (body effect) and the PMOS barely on, so the gate was
weaker than the 2 Mohm it was meant to short. The FTFN's bias-line gates
had the same dead zone, which left X drifting by about 2 mV after 20 us.

Fix
---

Each PMOS of those gates now has its well on the filtered node and is 8 um
wide, and each NMOS is 4 um wide in the FTFN. With the well at its own
source the PMOS has no body effect and conducts near 0.9 V (67 kohm at
4 um in a single-device run at ss, -40 C). The same startup bench at
slow_cold then settled in 7.8 us.

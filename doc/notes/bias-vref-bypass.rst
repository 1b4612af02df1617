Bias: VREF precharge bypass
===========================

VREF comes from a res_high_po divider (nine units over twelve, 0.571 VDD, 3.3 uA at tt) through a
2 Mohm, 4 pF filter. While PRE is high a switch shorts the filter resistor, so the capacitor
charges from the divider's own 133 kohm.

What failed
-----------

The first cut used a minimum transmission gate (NMOS and PMOS, W = 1 um, PMOS body on VDD) across
a 1 Mohm, 6 pF filter. At slow_cold VREF was still 42 mV low when PRE fell at 10 us, and then
drifted 41 mV as the filter settled (scratch bench ``biaschk``, slow_cold). At 0.92 V the NMOS is
off and the PMOS sits near threshold, with 0.7 V of reverse body bias on top.

Fix
---

- The PMOS switch is 8 um wide and its body is tied to the divider tap, which removes the body
  effect.
- The filter went to 2 Mohm and 4 pF, so the bypass time constant is about 0.6 us and the noise
  at 1 MHz stays under 4 nV/rtHz.
- A dummy PMOS driven from the true PRE takes back the charge that the 8 um switch leaves on
  VREF. At 4 um it left a step of +0.5 mV at fast_hot. At 6 um the step is under 0.2 mV at every
  corner.

Results
-------

Schematic, scratch benches ``biaschk`` (1 us supply ramp, PRE falls at 10 us) and ``biasnoise``.

========== ======== =============== ================= ============== ===========================
corner     VREF     within 2 mV at  step at release   noise at 1 MHz sinks at 0.35 V and 1.5 V
========== ======== =============== ================= ============== ===========================
tt         1.0286 V 5.0 us          -0.2 mV           2.7 nV/rtHz    4.91 and 5.19 uA
slow_cold  0.9257 V 6.9 us          -0.15 mV          2.1 nV/rtHz    4.88 and 5.16 uA
fast_hot   1.1314 V 4.3 us          +0.1 mV           3.4 nV/rtHz    4.92 and 5.21 uA
========== ======== =============== ================= ============== ===========================

The peak during the release edge reaches 1.0 mV at fast_hot for a few nanoseconds before the
dummy turns on.

Larger filter capacitor
-----------------------

The VREF filter capacitor went from 4 pF to 8 pF (64 by 64 um) to halve the noise that the
filter resistor leaves on VREF at 1 MHz. VREF's share of the input-referred noise is then
0.12, 0.07 and 0.19 pA/rtHz at tt, slow_cold and fast_hot (``noise`` bench, schematic). In
the ``startup`` bench VREF is within 2 mV 7.7, 12.2 and 5.9 us after VDD reaches 90 %, against
5.1 us at tt with 4 pF. The table above was taken with 4 pF, and the release step was not
measured again.

Bias: tail reference filter
===========================

IREFT feeds the tail DAC's PMOS reference diode, and the DAC copies it into the OTA's tail at
up to about 15 times. Noise on IREFT reaches Z through the OTA's tail wherever the OTA does not
cancel it as common mode.

What failed
-----------

With the OTA on this branch the noise summary at the reset code gave the bias group 1.29
pA/rtHz at fast_hot against 0.4. The three IREFT sinks gave 0.90 and the three reference
diodes 0.88 of it, both through IREFT (``noise`` bench, fast_hot, schematic). A scratch run
with the IREFT sinks on a separately filtered gate line took the diodes' share to zero and
left the sinks' own.

Fix
---

The IREFT sinks take their gate from the reference diode through 20 res_high_po units (about
2 Mohm) and 5 pF. An NMOS switch across the resistor chain, driven by the true PRE, shorts it
at power-up and through the quiet wait, as for VREF. The line sits near 0.65 V, where the NMOS
alone is well on at slow_cold. Its channel and overlap charge on 5 pF is well under 0.1 mV,
which moves the tail current by under 0.1 %, so no dummy is fitted.

Results
-------

Schematic, ``noise`` bench at the reset code. The bias group is 0.64, 0.40 and 0.95 pA/rtHz at
tt, slow_cold and fast_hot, of which the IREFT sinks' own noise is 0.60, 0.37 and 0.90. The
filter's resistors add 0.07, 0.04 and 0.11. The sinks' own noise is the rest of the miss, and
it goes once the OTA's O- output rejects its tail noise.

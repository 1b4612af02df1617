FTFN bias
=========

Short PMOS sources
------------------

The first bias tree took IBF on a degenerated PMOS diode at L = 0.15, which keeps the
port above 0.35 V at slow_cold, and copied it to the degenerated PMOS sources. At tt
the fold source gave 19 uA instead of 24 uA and the summing sources ran 17 % low. The
diode sits at a Vsd of 0.73 V and the sources at 0.1 to 0.3 V, and an L = 0.15 device
does not hide that difference even behind 0.25 V of degeneration.

IBF now lands on a plain PMOS diode (W/L = 10/0.5). A separate degenerated PMOS
diode at L = 0.5, fed by an NMOS sink, sets every degenerated PMOS source at L = 0.5.
Its gate is free to sit low (0.15 V at slow_cold) because nothing but gates hang on it.

Bias noise at Z
---------------

With the sources in place the current follower's output noise at fast_hot was
20 pA/rtHz at 1 MHz, almost all of it from the bias diodes (the NMOS and PMOS
reference diodes and their feeding mirrors) reaching the W, Z and fold sources through
their gates. Decoupling caps of 2 pF on the gate lines brought it to 11 pA/rtHz. A
1 Mohm res_high_po in series with 5 pF of MIM on the vbn and vbpd lines (corner near
30 kHz) brings the current follower's own noise to 1.59 pA/rtHz at tt and
1.86 pA/rtHz at fast_hot, now led by the fold source's degeneration resistor.

The fold source's line is now 2 Mohm and 10 pF, the sinks' line has 10 pF, and the cascode
gate into Z has its own 1.5 Mohm and 2 pF filter (see the noise note).

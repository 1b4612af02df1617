OTA and tail DAC, first cut
===========================

The OTA is a segmented, source-degenerated NMOS pair. Each of the eight segments has its own
pair, a res_high_po between its two sources and one tail port for each source. The pair
drains are joined across segments and drive PMOS low-voltage cascode mirrors. O- is the B-side
PMOS copy against an NMOS copy of the A side, so O- sinks current when INP is above INN. O+ is a
quarter copy of the A side into a matched NMOS diode. IBO biases the PMOS cascodes through a
single PMOS diode. ``blocks/make_ota.py`` writes ``ota.sp`` and ``ota_tail.sp`` and holds every
size.

The tail DAC mirrors the bias sink on IREFT into 8 reference sink units (0.75 uA each at tt).
Every segment has one sink unit per unit on each side. A segment is switched at the sink gates,
which go to the reference line through an NMOS pass device or to VSS, so a disabled segment
draws only leakage.

Sizes
-----

=================== ===================================== ==================================
Device              Size                                  Reason
=================== ===================================== ==================================
pair unit           W/L = 32/0.5, nf = 4                  headroom at slow_cold (gm/ID near 25)
Rs of one unit      497 kohm (scaled by 1/units)          2.91 uS per unit at tt
PMOS mirror unit    W/L = 4/0.18, 16 per branch           pair drains at Z's peak, slow_cold
PMOS cascode unit   W/L = 4/0.5, 16 per branch            output conductance
NMOS mirror unit    W/L = 8/4, 16 per branch, 1.5 kohm    output conductance, noise
sink unit           W/L = 4/2                             matching
=================== ===================================== ==================================

Results
-------

All figures are from ``benches/ota_gm.sp`` and ``benches/dac.sp`` on the schematic, with the
bias block and the tail DAC in place. Each was run once at each corner.

============================ ========= ========= ========= ==========
Figure                       tt        slow_cold fast_hot  target
============================ ========= ========= ========= ==========
gm at code 0 (uS)            71.7      68.8      76.3      72.8 at tt
gm at code 19 (uS)           127.4     122.2     135.6     128 at tt
gm at code 63 (uS)           255.4     244.7     272.4     256 at tt
compression, worst code (%)  0.75      0.65      0.86      0.7
tail node at Z's trough (V)  0.283     0.128     0.431     0.15
O- conductance (uS)          1.12      1.17      1.11      0.6 at tt
input noise, code 19 (nV)    71.6      69.6      70.4      23
INP capacitance (pF)         3.6       3.7       3.7
OTA supply, code 19 (uA)     144.7     134.8     151.7
tail DAC supply (uA)         11.1      10.8      11.6
============================ ========= ========= ========= ==========

gm moves by under 1 % over the O- swing (VDD/2 +- 0.58 V) at every corner.

The DAC row is met with margin. The smallest step over 30 mismatch samples at tt is
0.55 LSB, and the half unit gives 0.44 to 0.49 LSB. That run was made before the cascode length
changed, which does not affect the sink currents.

Open items
----------

These are still open after the first runs.

- Input noise is about 70 nV/rtHz at 1 MHz at every corner against a budget of about
  23 nV/rtHz. The mirror devices dominate. With a 1:1 mirror each branch carries I = 0.26 V
  times gm, so an undegenerated mirror device adds more noise than the whole degenerated pair.
  The headroom at slow_cold leaves under 0.1 V for mirror degeneration, which is not enough.
- The tail node falls to 0.128 V at Z's trough at slow_cold against 0.15 V. The pair unit would
  need about W/L = 64/0.5 to reach 0.15 V, which roughly doubles the capacitance at INP.
- Compression is 0.75 % at tt and 0.86 % at fast_hot, against 0.7 %.
- Output conductance at O- is 1.1 uS against 0.6 uS.
- IBO sits at 0.22 V at slow_cold, below the 0.35 V port window, because the cascode bias diode
  has a large source-gate voltage there.

Failures met
------------

- With the pair-side PMOS diodes at L = 0.5 or longer, the slow_cold sweep of single devices gave
  a source-gate voltage of 1.1 to 1.2 V. The pair drains then sit near 0.45 V, below the A-side
  source when Z is at its peak. We moved the mirror devices to L = 0.18 and added low-voltage
  cascodes so that the diode and its copies see the same drain voltage.
- The first cascode bias diode on IBO (W/L = 0.42/1) put IBO at 0.33 V at tt, which is outside
  the port window of 0.35 V to VDD - 0.3 V, and left 0.55 V across the mirror devices. We
  shortened it to L = 0.18. Later the cascodes went to L = 0.5 for output conductance (2.4 to
  1.1 uS at tt), and the bias diode followed to L = 0.5, which brought IBO back below the window at
  slow_cold.

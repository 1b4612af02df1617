Calibration setting of the current follower (third noise attempt, not taken)
=============================================================================

This is the record of the third of three attempts on the noise row. It takes the revised OTA of
the second attempt (see the note on the OTA revision for noise) and cures its compression under
the tone by halving the tone's swing on Z during the search. The attempt was drawn and simulated
on the extracted core, and the calibrated f0 missed its 3 % at every corner, so it is not in the
product. The netlists and figures below belong to the attempt.

Design
------

The tone DAC keeps the specification's 10 uA peak into W. While the tone runs, the regulated
W-to-Z current follower hands half of its fold current to VSS instead of Z:

- A copy of the Z cascode (pfet 60/0.35, gate on the filtered cascode line) leaves the same fold
  node and drains into a node that an NMOS switch (4/0.15) pulls to VSS while CAL is high.
- CAL is the logic's tone enable. When it is low the copy's drain floats and the copy carries
  nothing.
- Z then carries half of the tone, and the OTA's gm under it is within 1.1 % of its small-signal
  gm at every corner. The DC into Z drops from 11 to 5.5 uA, and the OTA loop takes the difference
  through R, so X and Y move up by about 0.11 V during the search.

Around it:

- The revised OTA is drawn. Its pair sits in deep n-well with each body on its own source.
- The tail reference's boost device is 1.4/2, for about 0.4 % of gm, the middle of the
  compression at the new amplitude.
- The comparator's Z-side input devices and their kickback dummies are L = 1.24 instead of 1.28,
  which halves the designed threshold to about +1.3 mV, because the staircase harmonics at Z halve
  with the tone.
- C1's MIM is 9.4 pF and Rlead 1.27 kohm, sized for the extracted core.

Before the calibration setting we halved the tone DAC's unit current instead (0.71 uA, W/L = 4/2).
That departs from the specification's 10 uA peak, and a review of the plan caught it. On the
schematic it gave +0.87, +2.63 and -3.67 % at tt, slow_cold and fast_hot.

Results
-------

Figures from ``signoff sim signoff/anobiq.toml BENCH --corner CORNER`` with the core drawn and
extracted, except ``ota_gm``, which simulates the OTA's schematic.

================================ ============== ============== ============== ===============
Figure                           tt             slow_cold      fast_hot       row
================================ ============== ============== ============== ===============
gm loss under the search tone    0.75 %         1.10 %         0.13 %         (``ota_gm``)
boost (``cal_boost_pct``)        0.41 %         0.41 %         0.39 %
tail node at Z's trough, 2 x A   0.389 V        0.164 V        0.607 V        at least 0.15
tone on Z during the search      0.087 V        0.085 V        0.081 V
bw at the reset code             521.7 kHz      472.4 kHz      587.6 kHz      380 to 660
bw at codes 0 and 63             539 / 529 kHz  473 / 503 kHz  643 / 529 kHz
``bw_code_spread_pct``           +3.41          +6.54          -9.97          within 5
f0 at the reset code             998.7 kHz      858.2 kHz      1192.7 kHz
search                           19 32 16 24    19 32 48 40    19 32 16 8
                                 28 26 25 24    44 42 41 40    12 10 9 8
held code, half unit on          24             40             8
f0 after calibration, error      +6.03 %        +5.54 %        +3.36 %        within 3 %
input noise at the held code     2.77           2.36           3.36           at most 3.5
OTA's share of the noise         2.02           1.67           2.45
current follower's share         1.32           1.14           1.51
supply current                   339 uA         360 uA         308 uA         400 at tt
THD at 200 mVpp                  0.33 %         0.59 %         0.33 %         1 %
================================ ============== ============== ============== ===============

The drawn core with the revised OTA passed ``signoff run signoff/core.toml`` (DRC, LVS, the
follower's phase margin of 74.4 degrees at its worst corner, and the planted layout fault). It is
632,437 um^2 with about 51 pF of extracted wiring capacitance, three times the first cut. The
calibration transient took 62 to 66 minutes a corner on it, against about 40 on the first cut.

Why it misses
-------------

- The noise row is met at every corner (2.77, 2.36 and 3.36 pA/rtHz), but the calibrated f0 is
  not. At every corner the search stopped two to four codes high, so f0 is 3.4 to 6.0 % high. The compression left after the boost is worth at most 0.35 % of f0, so it is not the
  cause.
- The plan's reviewer worked the trial's figures and found a term that behaves as a delay of 10
  to 18 ns between the tone and the strobe rather than as a voltage, because it did not double
  when the tone on Z was halved. We did not separate it. The next run is a calibration with the
  code forced to f0 = 1 MHz, recording the time from the strobe to Z's crossing and the voltage
  at the strobe at each corner.
- With Z's tone halved every fixed voltage at the strobe counts double in percent of f0. At
  fast_hot one percent of f0 is 2.75 mV, and the comparator's 3-sigma offset alone (0.99 mV
  sigma at tt) is 1.1 %.
- The bandwidth against code misses at slow_cold and fast_hot with opposite signs, because the
  lead of Rlead follows R and C2 while the lag of the extracted mirrors does not.

The noise row therefore stays listed with the product's figure. The three attempts are the first
cut's shared tail (note on the first-cut OTA), the revised OTA (note on the OTA revision for
noise) and this one.

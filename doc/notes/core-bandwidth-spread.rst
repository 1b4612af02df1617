Bandwidth against code
======================

The filter's damping at Z is 1/R plus two terms that come through the OTA. Rlead in series
with C2 adds gm Rlead / R, and the OTA's lag at 1 MHz takes away a term of about
gm / (wp C2 R), where wp is the pole of the O- path. With one shared mirror, wp rises with the
tail current, so the lag's term stays nearly the same at every code, while Rlead's term follows
gm. With Rlead at 1.96 kohm the bandwidth therefore rose with the code, and the row
``bw_code_spread`` (codes 0 and 63 within 5 % of the reset code) was missed by 17 to 19 %.

Runs
----

Each run is the ``bw`` bench on the extracted core (``signoff sim signoff/anobiq.toml bw``) in
scratch copies of core, with the bandwidth at codes 0, 19 and 63.

================================ ======================== ======================== ========================
Core                             tt                       slow_cold                fast_hot
================================ ======================== ======================== ========================
Rlead 1.96k, C1 10.45, C2 8.5 pF 472 / 526 / 627, +19.2 % 414 / 459 / 543, +18.1 % 533 / 591 / 690, +16.8 %
Rlead 148, C1 10.45, C2 8.5 pF   413 / 423 / 422, -2.5 %  361 / 368 / 360, -2.0 %  465 / 472 / 454, -3.8 %
Rlead 557, C1 10.45, C2 8.5 pF   426 / 446 / 468, +4.8 %  373 / 388 / 401, -4.1 %  480 / 499 / 507, -3.7 %
no Rlead, C1 8.05, C2 10.3 pF    502 / 510 / 502, -1.6 %  438 / 443 / 428, -3.4 %  570 / 576 / 551, -4.3 %
Rlead 200, C1 8.05, C2 10.3 pF   511 / 525 / 528, -2.5 %  446 / 455 / 451, -2.0 %  581 / 592 / 580, -2.1 %
Rlead 278, C1 8.05, C2 10.3 pF   515 / 530 / 539, -2.9 %  449 / 460 / 460, -2.4 %  585 / 599 / 592, -2.3 %
================================ ======================== ======================== ========================

Bandwidths are in kHz at codes 0, 19 and 63, followed by the worse end against code 19.

With a small Rlead the bandwidth at slow_cold fell to 368 kHz, under the 380 kHz of the
bandwidth row. C1 was therefore reduced by the ratio of the wanted bandwidth, with the Z node's
other 4.6 pF counted, and C2 raised so that the product of the two capacitances on Z and Y stays
the same and the reset code still centres f0 at tt (1000.4 kHz). At the high codes the lag
grows a little faster than gm at fast_hot, so a small Rlead still helps there. 200 ohm gives
the most even spread of the runs.

Fix
---

C1 is 8.05 pF of MIM (80 by 50.3 um), C2 10.3 pF (70 by 73.7 um) and Rlead 200 ohm (w = 5,
l = 1.8). In the clean-clone run of ``.ci/run`` (extracted core) the spread is -2.5, -2.0 and
-2.1 % at tt, slow_cold and fast_hot. The smaller C1 also lowers the OTA's share of the input
noise, which is referred to the input through the Z node's capacitance. The noise went from
6.08, 5.25 and 7.03 to 5.16, 4.48 and 5.98 pA/rtHz. The calibrated f0 moved from +1.08,
+1.57 and +0.67 % to +0.60, +2.19 and -0.32 %, and the search now holds codes 19, 38 and 5.
The higher f0 error at slow_cold was not traced.

C1 has since been raised to 8.8 pF, because the band passed 660 kHz at -40 C and 1.98 V with low
R and C (note on the bandwidth at the ends of supply and temperature).

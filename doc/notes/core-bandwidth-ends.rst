Bandwidth at the ends of supply and temperature
===============================================

With C1 at 8.05 pF the uncalibrated bandwidth at the reset code was 666.4 kHz with ff, low R
and C, 1.98 V and -40 C, against the specification's 660 kHz. The sign-off corners place the
fast process only at 85 C, and the crossings record ran ff with low R and C only at 85 C, so
neither saw it.

The product of the peak transimpedance and the bandwidth is 1/(2 pi C1), with C1 the whole
capacitance at Z, so the band follows the peak. The ``bw`` bench puts the peak at 1.11 to 1.23
times R at the sign-off corners (R from the ``model`` bench's passives). From fast_hot to ff,
1.98 V and -40 C the peak falls from 21.8 to 19.5 kohm and the band widens by 12 %. R's
temperature coefficient (+0.514e-3/K) takes 6.3 % off R over that step, and the peak's ratio to
R falls by about 5 %. The sign-off corners pair low R and C only with 85 C, where R is highest
within its low corner, and C1 had been sized on them.

Runs
----

The project row ``bw_supply_temperature`` runs the ``bw`` bench at -40 and 85 C and at 1.62 and
1.98 V with the process and passives of slow_cold and fast_hot (``signoff sim
signoff/anobiq.toml bw --corner slow_cold,fast_hot --at temp=-40,85 --at vdd=1.62,1.98``,
extracted core). The calibrations are ``signoff sim signoff/anobiq.toml cal`` at one corner,
each on a scratch copy of the project with the capacitors shown.

=================== ================ ================== ================== ======================
C1, C2 (pF)         bandwidth (kHz)  f0 at code 0, ff,  f0 at code 63, ss, slow_cold calibration
                                     1.98 V, -40 C      1.62 V, 85 C
=================== ================ ================== ================== ======================
8.05, 10.3          421.6 to 666.4   982.9 kHz          1117.1 kHz         38, +2.19 %
8.8, 10.7           400.0 to 635.6   940.2 kHz          1065.1 kHz         45, +2.75 %
8.8, 9.7            393.6 to 623.3   984.0 kHz          1115.3 kHz         39, +2.86 %
8.8, 10.3           397.7 to 631.2   956.1 kHz          1083.4 kHz         42, +2.28 %
=================== ================ ================== ================== ======================

The bandwidth column is the lowest and highest of the eight points. The lowest is at ss, 1.62 V
and 85 C with high R and C, and the highest at ff, 1.98 V and -40 C with low R and C. The
calibration column is the held code with the half unit and the calibrated f0. The first row's
calibration is the clean-clone run of ``.ci/run`` before the change, and the last row's is the
same as in the clean-clone run after it.

A larger C1 lowers f0 as well as the bandwidth. Raising C2 to 10.7 pF as well would have centred
the tuning range on the eight points, but the search at slow_cold then held code 45 at
+2.75 %. Lowering C2 to 9.7 pF kept the reset code's f0 where it was, but held code 39 at
+2.86 % and put code 0 within 1.6 % of 1 MHz at ff and -40 C. The calibrated f0 at slow_cold
lies within half a step of a bias of about 2.3 %, so which code is held moves it by up to 0.4 %
either way.

Fix
---

C1 is 8.8 pF of MIM (80 by 55 um), and C2 stays at 10.3 pF. The band spans 397.7 to 631.2 kHz
over the eight points, 4.7 % inside the limit at the low end and 4.4 % at the high end, and the
reset code now gives f0 2.8 % below 1 MHz at tt. In the clean-clone runs the input noise at
fast_hot went from 5.98 to 6.13 pA/rtHz, because the OTA's share of the input noise at f0 grows
with the square root of the capacitance at Z over that at Y.

The crossings record runs the same grid with the passives opposed to the process as well. There
the band spans 393.4 kHz (ff, 1.62 V, 85 C, high R and C) to 635.6 kHz (ss, 1.98 V, -40 C, low
R and C). The same two points bound the tuning range: f0 at code 0 is 986.2 kHz at the second
and f0 at code 63 is 1051.0 kHz at the first, 1.4 % and 5.1 % beyond 1 MHz.

OTA revision for noise (second attempt, not taken)
===================================================

This is the record of the second of three attempts on the noise row. The revision below was
built and simulated on the schematic, first with the first-cut FTFN and then with the revised
FTFN, but it is not in the product: in both runs the calibrated f0 missed its 3 % at one corner,
a row that the first-cut OTA meets. The product keeps the first-cut OTA with one shared tail a
segment. The netlists, bench changes and figures in this note belong to the revision.

The revised OTA keeps the segmented, source-degenerated NMOS pair of the first cut and changes
everything around it. Each of the eight segments (base, half unit and six bits) has its own PMOS
and NMOS mirrors, so an enabled segment runs at the same current density and the same resistor
drops at every code, and a disabled one carries nothing. The two halves of each segment's Rs meet
at its tail port, where one shared sink pulls the segment's tail. The pair sits in deep n-well
with each body on its own source, so it has no body effect and VREF stays at 0.57 VDD. C2 is
20 pF.

One unit carries 1.75 uA of tail (0.875 uA a side). Rs of 212 kohm a unit and the pair's own
1/gm give 5.8 uS a unit at tt, so the linear range I/Gm is near 0.3 V and the 44 units of the
nominal code give 256 uS.

Mirrors and bias
----------------

Every PMOS branch goes through a low-voltage cascode. The INP-side mirror (its diode, the copy
into the NMOS diode and the O+ copy at one eighth) drops 68 mV at tt, because its diode stacks on
the pair drain, which must stay above the A-side source with Z at its peak at slow_cold. The
INN-side mirror feeds O- and drops 120 mV, which keeps its copy saturated to 0.2 V under VDD. The
NMOS mirror into O- has no cascode and drops 120 mV, so O- stays saturated down to 0.23 V.

IBO sinks 5 uA through a PMOS diode at the cascodes' current density and a 52 kohm resistor, so
the INN-side cascode sources sit 0.26 V under VDD. A further 16 kohm puts the INP-side cascode
gates (IBO itself) 0.08 V lower. These drops track the degeneration resistors over the corners.

The pair's gates couple the tail's swing into INN, and with it the tail current's noise. VREF
comes through the bias block's 2 Mohm filter, which is a high impedance at 1 MHz, so the OTA has
its own 20 pF MIM capacitor on INN.

Array
-----

Each segment repeats the unit below once for each of its units (25, 1, 2, 4, 8, 16 and 32, 88
in all), and the half unit has one device of half the width in each place. A segment's resistors
are single devices of the unit value divided by its units, and its cascodes and O+ copy are
single multi-finger devices of the unit width times its units. Dummies are left to the layout.

============================ ================================================================== ================
Device                       Size                                                               Count
============================ ================================================================== ================
pair, INP and INN side       nfet W/L = 48/0.15, nf = 4, in deep n-well, body on its own source 2 a unit
Rs halves                    res_high_po w = 0.35, 106 kohm a unit                              2 a segment
PMOS mirror (pa, pc, pb, pd) pfet W/L = 24/0.15                                                 4 a unit
INP-side degeneration        res_high_po, 78 kohm a unit                                        2 a segment
INN-side degeneration        res_high_po, 137 kohm a unit                                       2 a segment
O+ copy and its resistor     pfet W = 3 a unit, L = 0.15, 624 kohm a unit                       1 each a segment
PMOS cascodes                pfet W = 4 a unit (O+ 0.5), L = 0.15                               5 a segment
NMOS mirror (nd, no)         nfet W/L = 2.4/2                                                   2 a unit
NMOS degeneration            res_high_po, 137 kohm a unit                                       2 a segment
cascode bias                 pfet W/L = 22.9/0.15 under 52 kohm, then 16 kohm to IBO            1
O+ load                      nfet W/L = 26.6/2, nf = 11, over 12.4 kohm                         1
INN bypass                   cap_mim_m3_1, 100 by 100 um (20 pF)                                1
tail sinks (in ota_tail)     nfet W/L = 4/2                                                     2 a unit
============================ ================================================================== ================

Calibration boost
-----------------

The tail reference (``ota_tail_ref``, instanced as ``xref`` in ``ota_tail``) mirrors IREFT into
eight reference sinks at 0.875 uA each. While H is low a further PMOS copy adds about 7 % to the
reference current. H turns the half unit on and the boost off at the same time. Because the pair
is degenerated, its gm moves with only about a quarter of its tail current, so the boost is worth
1.4 to 1.9 % of gm.

Results
-------

All figures are from the schematic with estimated wire loads. No figure comes from an extracted
layout. Each was made by ``signoff sim signoff/anobiq.toml BENCH --corner CORNER`` with the
netlists of the last commit, except where a whole-circuit ``.noise`` deck of our own is named.

=================================== ============== ============== ============== ==================
Figure (``ota_gm``)                 tt             slow_cold      fast_hot       target
=================================== ============== ============== ============== ==================
gm at code 0 / 19 / 63, H low (uS)  147/258/513    142/249/496    154/275/555    256 at 19, tt
gm at code 19, H high (uS)          256.9          248.3          273.2
gm loss at the search amplitude (%) 3.37/3.41/3.47 5.48/5.49/5.47 0.17/0.34/0.64
gm boost from the reference (%)     1.56           1.39           1.91           equal to the loss
tail node at Z's trough (V)         0.381          0.156          0.598          at least 0.15
INP / INN / NMOS mirror drop (mV)   74/126/133     74/125/128     71/121/138     same at every code
O- conductance at code 19 (uS)      3.53           2.48           6.17           0.6
gm at O- = VDD/2 -/+ 0.58 V (uS)    259.0/248.7    244.8/243.5    279.1/260.6
IBO (V)                             0.78           0.37           1.20           0.35 to VDD-0.3
INP capacitance at code 19 (pF)     2.85           2.77           3.24
OTA supply at code 19 (uA)          176.1          160.8          194.5
=================================== ============== ============== ============== ==================

The DAC rows hold over 30 mismatch samples at tt (``dac``): the tail DAC's smallest step is 0.60
LSB and the tone DAC's 0.91 LSB. The half-unit step there reads -5.6 to -4.6 LSB at code 63,
because H also removes the reference boost (about 6 units at that code).

The search amplitude is 0.2 V peak on Z at tt, 0.22 V at slow_cold and 0.172 V at fast_hot, and
the loss is given at codes 0, 19 and 63. The mirror drops at codes 0, 19 and 63 agree to 0.1 mV,
and the bit-5 segment's agree with the base segment's to 0.2 mV.

=========================== ============ ============ ============ ============
Figure (``bw``)             tt           slow_cold    fast_hot     row
=========================== ============ ============ ============ ============
bw at the reset code        493.8 kHz    426.2 kHz    583.6 kHz    380 to 660
bw at code 0                490.7 kHz    417.4 kHz    588.4 kHz
bw at code 63               500.7 kHz    445.0 kHz    557.0 kHz
centre at the reset code    988 kHz      834 kHz      1194 kHz
``bw_code_spread_pct``      +1.40        +4.43        -4.56        within 5
=========================== ============ ============ ============ ============

Noise breakdown
---------------

The table gives the input-referred noise at 1 MHz by group, in pA/rtHz. The ``noise`` columns
come from ``signoff sim signoff/anobiq.toml noise`` at the reset code (19 with H low), where f0
is 0.99 MHz at tt but 1.19 MHz at fast_hot, which raises the OTA's share there by about 9 %.
That bench's grouping does not yet split the FTFN, so both of its followers sit in "other". The
deck columns come from our own whole-circuit ``.noise`` deck (``noise v(z) iin lin 1 1meg 1meg 1``
with ``.options sparse``, then ``print all``) at the code that the search should hold (19 with H
at tt, 9 with H at fast_hot), with the FTFN split by device.

============================ ============ ============ ============ ============
Group                        noise, tt    deck, tt     noise, FH    deck, FH
============================ ============ ============ ============ ============
OTA, its tail and mirrors    2.15         2.14         3.17         2.82
current follower             in other     1.47         in other     1.67
Y-to-X follower and Rlead    0.19         1.02         0.22         1.36
bias and tail reference      0.23         0.24         0.86         0.66
R                            0.91         0.91         1.06         1.06
mixer stand-in               0.29         0.29         0.31         0.31
other                        1.78         0.13         2.15         0.15
total                        2.97         2.96         4.08         3.78
============================ ============ ============ ============ ============

The same deck at slow_cold, at code 38 with H (f0 at the reset code is 0.83 MHz there), gives
2.51 pA/rtHz in all and 1.80 for the OTA.

Inside the OTA at fast_hot (deck, code 9 with H) the parts are, in pA/rtHz:

========================================= ===========
Part                                      noise
========================================= ===========
Rs                                        1.18
pair                                      1.02
NMOS mirror devices (diode, copy)         0.82, 0.86
NMOS mirror resistors                     0.80, 0.83
INP-side PMOS resistors (diode, copy)     0.68, 0.77
INN-side PMOS resistors (diode, copy)     0.68, 0.77
INP-side PMOS devices                     0.42, 0.50
INN-side PMOS devices                     0.29, 0.38
PMOS cascodes                             0.15
cascode bias                              0.14
tail sinks and switches                   0.07
========================================= ===========

Flicker is 3 % of each PMOS device's noise power and 14 % of each NMOS mirror device's at
fast_hot (4 % and 21 % at tt, so the NMOS devices sit just over the fifth that the architecture allows).

Whole circuit
-------------

``signoff sim signoff/anobiq.toml cal`` (schematic) gave these figures. At tt the search ran 19,
32, 16, 24, 28, 26, 25 and held 24. The noise at fast_hot splits as OTA 2.71, both followers
2.15, R 1.06, bias 0.62 and the mixer stand-in 0.31 pA/rtHz.

============================ ============== ============== ============== ============
Figure (``cal``)             tt             slow_cold      fast_hot       row
============================ ============== ============== ============== ============
held code, half unit on      24             42             6
f0 after calibration, error  +4.01 %        +2.77 %        -0.88 %        within 3 %
f0 at the reset code, error  -1.17 %        -16.6 %        +19.4 %        printed
calibration time             44.1 us        44.1 us        44.1 us        48 us
supply current               330 uA         353 uA         290 uA         400 uA at tt
input noise at the held code 3.05 pA/rtHz   2.55 pA/rtHz   3.69 pA/rtHz   3.5 pA/rtHz
THD at 200 mVpp              0.25 %         0.39 %         0.06 %         1 %
X during the search          0.41 to 1.31 V 0.20 to 1.35 V 0.64 to 1.33 V
============================ ============== ============== ============== ============

What still misses
-----------------

- Noise at the held code is 3.05, 2.55 and 3.69 pA/rtHz at tt, slow_cold and fast_hot in cal
  (2.96, 2.51 and 3.78 in our deck), against the specification's 3.5 and the design
  target of 3.0. The OTA alone is 2.7 to 2.8 at fast_hot against its 2.3 budget, an NEF near 8
  where the plan estimated 6. The mirror drops that fit at slow_cold are 68 mV on the INP side
  and 120 mV on the INN side and in the NMOS mirror, and the pair devices at L = 0.15 give about
  twice the noise of a long device at the same gm. Outside the OTA the two followers give 2.15
  pA/rtHz together at fast_hot against 1.4 in the budget, so the total would be 3.3 even with
  the OTA at 2.3.
- The calibrated f0 at tt is 4.0 % high, against 3 % and the first cut's +0.67 %. The search
  held code 24, where the small-signal f0 with the boost on is 1.043 MHz. The gm loss at the
  search amplitude (3.65 % at the 0.207 V that Z carried) brings that to 1.023 MHz, yet the search
  took code 24 as below 1 MHz, so it acted on about 2.3 % of f0 more than ota_gm explains. An
  OTA transient at code 24 at tt with O- driven 0.44 V peak in quadrature, as the search drives
  it, loses 4.85 % of gm at 0.207 V against 3.76 % with O- held, so the O- swing explains about
  0.5 % of f0. The rest, about 1.8 % of f0, was not traced (the first cut's whole error at tt
  was +0.67 %). Open effects are Z's mean, which sat 23 mV under VREF during the search (the OTA's even-order output), and
  its moves of up to 6 mV from bit to bit, which the comparator's low-pass follows slowly. At
  fast_hot, where the loss is small, f0 came out at -0.88 %.
- The pair loses 3 to 5.5 % of its gm at the search amplitude at tt and slow_cold but only 0.2 to
  0.6 % at fast_hot, while the boost gives 1.4 to 1.9 %. The spread between corners is several
  times the 0.7 % that the f0 budget allows for one boost, and a larger boost would take the
  tail's headroom at slow_cold during the search. The loss at slow_cold stays at 5.1 % even at
  1.8 V (a static sweep of the pair at ss and -40 C), so it comes from the pair at -40 C and not
  from the drain headroom.
- The mirror poles sit near 10 MHz, not above 30 MHz, and the OTA lags about 6 degrees at 1 MHz
  at tt. Rlead (960 ohm) cancels it at tt. Because the lead follows R and C2 and the lag follows
  the mirror resistors and the MOS capacitances, the cancellation shifts over the corners, and
  ``bw_code_spread_pct`` is +4.4 % at slow_cold and -4.6 % at fast_hot against 5 %.
- The O- conductance is 2.5 to 6.2 uS against 0.6 uS. It was not split between the uncascoded
  NMOS copies and the short PMOS cascodes. Its loss adds damping that grows with the code, which
  partly offsets the mirrors' lag in the bandwidth row.
- The NMOS mirror devices at W/L = 2.4/2 are a compromise between their flicker and their pole.

With the revised FTFN (handover switches, harder bias filtering) the same OTA gave, in
``signoff sim signoff/anobiq.toml cal --schematic`` at tt and slow_cold:

============================ ============== ==============
Figure (``cal``)             tt             slow_cold
============================ ============== ==============
held code, half unit on      22             42
f0 after calibration, error  +2.37 %        +3.73 %
input noise at the held code 2.91 pA/rtHz   2.51 pA/rtHz
OTA's share                  2.22           1.88
current follower's share     1.32           1.14
Y-to-X follower's share      0.90           0.86
supply current              329 uA         364 uA
============================ ============== ==============

So the OTA's compression under the tone, which the boost corrects only in part, still moves
the calibrated f0 by 2 to 4 % at tt and slow_cold. A fix must either shrink the compression
(a wider linear range, which costs supply and the tail's headroom) or correct it by the amount
that each corner needs.

The next step that the architecture names is the current follower's calibration setting at a
gain of 1/16, which takes the tone's swing off the OTA. It is not built here.

Failures met
------------

- With the INP-side PMOS copies uncascoded, the copy into the NMOS diode ran at 0.2 V more Vsd
  than its diode at tt, and at L = 0.15 that made the NMOS mirror carry 24 % more than the A side
  (NMOS drop 155 mV against 125 mV in ota_gm at tt), an offset of about 40 mV at the input. Every
  PMOS branch now has a cascode, and the INP side has its own lower cascode gate, so that the
  pair drain keeps its headroom.
- The cascode bias diode alone put IBO at 0.22 to 0.30 V at slow_cold (operating point of the
  OTA with its tail and the bias block), below its port window. The diode now runs at the
  cascodes' density under a resistor.
- With the pair at L = 0.5 the gates coupled 30 % of the signal on INP into VREF at tt, through
  the tail's swing (an .ac of the OTA with the bias block). In the whole-circuit deck at
  fast_hot and the reset code the bias group was 2.29 pA/rtHz and fell to 1.09 with an extra
  200 pF on VREF, so the tail reference's and IREF's noise were reaching the input through
  VREF. We moved the pair to L = 0.15 (19 %) and gave INN its own 20 pF (4 %), which took the
  bias group at the held code at fast_hot from 1.33 to 0.66 pA/rtHz.
- In ota_gm the test signal followed VREF through an ideal copy, so VREF's coupled swing moved
  INP too, and the tail node read 0.10 V at slow_cold against 0.16 V from the operating point.
  The bench now takes VREF's DC level through a slow low-pass.
- With Rlead at 1.13 kohm and VREF coupled, the bandwidth at tt went from 482 kHz at code 0 to
  550 kHz at code 63 (``bw_code_spread_pct`` +9.95). After the INN capacitor and the NMOS resize
  the sign turned (-9.8 % at fast_hot with 750 ohm). Rlead is now 960 ohm and C1's MIM 13.3 pF.
- The DAC bench named its tail probes after the tone DAC's inputs (``vt0``) and shared the nodes
  ``t0`` to ``t5`` between the tail lines and the tone inputs, so ngspice refused the deck. The
  tail lines now have their own names.

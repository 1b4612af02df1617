OTA tail headroom at slow_cold
==============================

The OTA's segment sinks sit at the midpoint of each segment's Rs, so the tail node is one
degeneration drop below the pair's sources. At Z's trough (VREF - 0.22 V) the INN side carries
most of the segment current, and the tail node is

    VT = VREF - Vgs(INN) - I(INN) Rs / 2.

At slow_cold VREF is 0.923 V, the trough 0.703 V, and the Rs drop of the INN side is near
0.29 V, so the first cut's tail node reaches 0.057 V against the 0.15 V of row
``tail_headroom``. The sinks are then in triode at the trough.

Attempts
--------

Each attempt changed the pair in a scratch copy of the OTA netlist and ran the ``ota_gm`` bench
on the schematic at slow_cold (``signoff sim signoff/anobiq.toml ota_gm --corner slow_cold
--schematic``). Figures are the lowest tail node over codes 0, 19 and 63, the gm at code 19
and the worst compression at 0.22 V.

=============================================== ============ ============ ============
Pair                                            Tail node    gm, code 19  Compression
=============================================== ============ ============ ============
first cut, 32/0.5, body on VSS (product)        0.057 V      118 uS       1.5 %
body on its own source (deep n-well)            0.070 V      136 uS       4.7 %
low-Vt device, 32/0.5                           0.120 V      122 uS       4.5 %
low-Vt device, 64/0.5                           0.131 V      122 uS       7.0 %
low-Vt device, 32/0.25                          0.099 V      122 uS       2.2 %
=============================================== ============ ============ ============

The body on the source gains only 13 mV, because the sources sit 0.06 to 0.35 V above VSS,
where the body effect is small. The low-Vt pair gains 63 mV, and doubling its width gains 11 mV
more but doubles Z's input capacitance to 7.1 pF. A shorter low-Vt device loses headroom to
its higher threshold at short length. None of the attempts reaches 0.15 V.

The remaining 20 to 30 mV would have to come from the Rs drop, which is the linear range of
the degenerated pair. Halving it would double the compression under the search's tone, which
the calibration reads as a gm error. The revised OTA of the second and third noise attempts
reached 0.157 and 0.164 V with its deep-n-well pair and shorter drop, but it is not in the
product (notes on the OTA revision for noise and on the calibration setting of the current
follower).

Status
------

The row stays pending at 0.057 V with the first-cut pair. The low-Vt pair is the best of the
attempts on the first cut, but it would still miss the row, so it was not drawn.

Model: the OTA bench's tail node minimum and gm per unit
=======================================================

The model takes gm per tail unit from the OTA bench (``benches/ota_gm.sp``) at codes 0, 19 and 63,
and the f0 law against code rests on gm being proportional to the enabled units. The bench now
prints gm per unit at each code and the worse of codes 0 and 63 against code 19
(``gm_unit_spread_pct``).

Redirection in a let
--------------------

The first version of the spread picked the worse end with ``a > b ? x : y`` inside a ``let``.
ngspice reads ``>`` and ``<`` on a command line as redirection, so the line wrote a file named after
its right-hand side and kept the first end whatever its size. With the bit 5 segment's source
resistors drawn at the bit 4 length, the bench printed -0.97 % while gm per unit at code 63 was
16 % low. The comparison is now written with ``ge`` and ``lt``, which ngspice evaluates. ``if``
lines are not affected.

The tail node minimum had the same fault. Its line for each enabled segment
(``let lo = vecmin(v(tN)) < lo ? ...``) printed ``lo: No such file or directory`` in the run log and
left the minimum at the shared node TB, so ``tail_node_min_v`` never saw the segment nodes T0 to
T5. It is now written with ``lt`` and ``ge`` in the same way, so the figure takes every enabled
segment's node.

Figures
-------

From ``signoff sim signoff/anobiq.toml ota_gm`` on the schematic OTA, after the fix. The tail node
minimum is unchanged at every corner, because TB is the lowest node of the product. With the bit 5
segment's resistors at the bit 4 length it falls to 0.066 V at tt, on that segment's node.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - gm per unit at code 0, 19 and 63 (uS)
     - 2.797, 2.824, 2.831
     - 2.657, 2.684, 2.687
     - 2.993, 3.023, 3.036
   * - worse end against code 19 (``gm_unit_spread_pct``)
     - -0.97 %
     - -1.03 %
     - -0.99 %
   * - tail node minimum (``tail_node_min_v``)
     - 0.188 V
     - 0.057 V
     - 0.340 V

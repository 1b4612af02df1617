FTFN follower compensation
==========================

The first cut compensated the Y-to-X follower with 1 pF from X to the source of the
right NMOS cascode (b2). The loop gain at tt flattened between 30 and 60 MHz and
peaked again near 100 MHz, so the Tian break at X/XN crossed at 151 MHz with a margin
of -32 degrees. The cascode carries only the 2.5 uA branch current, so its source is
a 16 kohm node and the cap and that node form a slow, underdamped pair.

We moved the cap to a plain Miller connection from X to the output gate (gn) with a
7 kohm res_high_po in series. The zero then sits near 25 MHz and the margin is 76
degrees at tt, 79 at slow_cold and 74 at fast_hot (benches/pm.sp).

A later try with a larger NMOS input pair (W = 120, L = 1, for 1/f noise) cut the
margin at tt from 76 to 58 degrees, because the extra drain capacitance on the fold
nodes a1 and a2 sits behind the same 2.5 uA cascodes. It gained under 1 nV/rtHz at X
and was reverted.

The handover fix later raised the fold currents to 11 uA, which puts the margin at 85, 91 and
81 degrees. The 120/1 pair was tried again and left 63 degrees, but it shifted the search at
slow_cold (see the handover note), so the pair stays at 60/0.5.

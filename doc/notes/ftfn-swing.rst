FTFN follower swing
===================

Output stage
------------

A floating class-AB control needs the output PMOS's Vsg and the floating PMOS's Vsg in
series under VDD. At ss and -40 C each is about 0.8 V even in weak inversion, which
1.62 V does not hold. The output is a class-A PMOS source with an NMOS driven from the
fold stage.

With a 28 uA source the follower clipped at the top of a 0.58 V peak swing at tt (X
reaches 1.48 V while R takes 22 uA and Cc another 4 uA). The output gate collapsed to
0.15 V and X overshot Y by 0.2 V on the way down, which gave 10.8 % THD at X (scratch
bench fls, tt). The source is now 34 uA.

Pair handover
-------------

The gain of the 1 MHz fundamental at 0.58 V peak still differs from its small-signal
value by 0.7 % at slow_cold, 1.7 % at tt and 0.3 % at fast_hot (scratch benches fls
and fss, Z swinging 0.22 V in quadrature). The error X - Y shows a dip of 57 mV at tt
as Y rises through 0.35 to 0.5 V, where the NMOS pair comes back on from a tail node
at 0 V and the fold branch currents step from 8 uA to 3 uA. Switches that take each idle tail into its own fold
nodes now hold the error within 0.04 % at every corner (see the handover note).

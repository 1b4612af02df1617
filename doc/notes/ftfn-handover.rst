FTFN follower handover
======================

The Y-to-X follower has an NMOS and a PMOS input pair in weak inversion, folded into one
cascode summing stage. Near the rails one pair runs out of headroom and its tail has nowhere
to go. We give each tail a switch that takes its current when the pair idles and steers it into
that pair's own fold nodes in equal halves:

- The NMOS switch is two devices (60/1 each) with sources on the NMOS tail node and drains on
  the two fold nodes a1 and a2. While Y is high they are off. As Y falls the switch takes over
  the tail, and a1 and a2 keep losing the same current as when the pair had it.
- The PMOS switch is the mirror image on the PMOS tail node, with drains on b1 and b2.
- Each switch gate comes from a replica of its input device at the pair's current density
  (1 uA in 24/1 for the NMOS side, 1 uA in 12/0.15 for the PMOS side) lifted 50 mV off its
  rail by a res_high_po. The switch takes the tail as the tail device reaches the edge of
  saturation.

The fold currents then stay constant across the handover. The stage's gm falls to that of one
pair near the rails, but the loop gain at 1 MHz only sets the follower's phase there, so the
fundamental's magnitude moves very little.

Two further changes were needed to make this work:

- The PMOS tail is a plain PMOS source (20/0.5 off IBF) instead of a copy of the 0.2 V
  degenerated reference. Behind its resistor the tail sat at a Vds of 2 mV at VDD/2 at
  slow_cold, so the PMOS pair carried 1.5 uA a side instead of 5.
- The fold sources and sinks carry 11 uA (44/0.5 with 55 squares, and 8.8/2 with 69 squares),
  up from 8 uA, so the cascodes keep about 6 uA for slewing while a switch holds the fold.

Test bench
----------

``benches/follower.sp`` holds the FTFN alone with its bias from the bias block. Y is driven at
1 MHz, 0.58 V peak around VDD/2, through the same res_high_po as Rlead. X drives R (20 kohm)
to a node held at VREF. XN is joined to X, WG to WA, and W carries the mixer stand-in. The
small-signal gain is taken from an .ac run at 1 MHz. The fundamental of X over that of Y is
fitted over the last 8 whole periods of a 13 us transient (``measure.gain_error_percent``).
The bench also prints the same figure for a 10 mV transient, which shows the numerical floor
(under 0.0002 %).

Results
-------

Schematic, ``signoff sim signoff/anobiq.toml follower --corner CORNER``.

========== ======================== ========================= ===============================
corner     first cut                 final                    small-signal gain at 1 MHz
========== ======================== ========================= ===============================
tt         +1.43 %                   -0.080 %                 0.9991
slow_cold  +0.51 %                   -0.131 %                 0.99848
fast_hot   +0.10 %                   -0.024 %                 0.9993
========== ======================== ========================= ===============================

The row ``follower_gain`` holds ``follower.follower_gain_error_pct`` within 0.2 %.

With these changes the follower's phase margin is 85, 91 and 81 degrees at tt, slow_cold and
fast_hot (``pm`` bench, schematic with wire estimates). Its phase at 1 MHz is -1.82, -2.21 and -1.82 degrees at tt, slow_cold and
fast_hot, against -1.78, -2.14 and -1.80 in the first cut.

What failed on the way
----------------------

- Without switches the error X - Y dipped by 58 mV at tt as Y rose through 0.35 to 0.5 V.
  The NMOS tail node sat at 0 V while the pair was off, and the fold nodes a1 and a2 rose to
  1.6 V as their cascodes took the full 8 uA. When the pair came back, both the tail node and
  the fold common mode had to recover (scratch run of the follower deck, tt).
- With the switches in place and 8 uA fold sources the error went to -9.6 % at slow_cold. The
  fold cascodes kept only 3 uA, which charged Cc at 3 V/us while Y falls at up to 3.6 V/us, so
  X slewed 0.19 V behind Y on every falling edge. The 11 uA fold sources fixed it (-0.22 %).
- With the replicas lifted by 90 mV both switches were partly on at VDD/2 at slow_cold (35 %
  of the NMOS tail and 80 % of the PMOS tail), because the pairs barely overlap there. The
  error stayed at -0.22 %. At 50 mV it is -0.13 %.
- A longer NMOS pair (120/1, for flicker noise) brought the error to -0.02 %, but the whole
  calibration at slow_cold then held code 48 and f0 +2.5 % against code 44 and +0.1 % with the
  old follower (``cal`` bench, slow_cold). At the same code Z's phase during the search was 4.6
  degrees apart. The pair's gate capacitance on Y (about 1 pF against 10 pF of C2) changes as
  the pair hands over, so the search sees a different C2 than the .ac run. The pair is back at
  60/0.5.
- A first edit widened the NMOS tail to 32/2, which doubled its current past the fold sources
  and pulled a1 to 0.07 V. The tail is back at 16/2.

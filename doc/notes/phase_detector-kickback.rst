Phase detector: kickback and the designed threshold
===================================================

The comparator is an NMOS StrongARM with a weak switched tail (W/L = 0.5/2). REF is Z through two
1 Mohm sections with 8 pF and 16 pF. The designed threshold comes from a longer Z-side input half
(L = 1.28 against 1.2 um, four 6 um devices a side).

Kickback
--------

The first cut had a 4/0.15 tail and 8 pF on REF. Each strobe moved Z by -7 mV and REF by -16 mV
(offset bench at fast_hot, PRE still high). The input devices go from cut off, with the tail node
floated up to about Vin - Vth, to a full channel, and that channel charge (about 100 fC a side) is
drawn from the inputs.

- Half-scale dummy devices on each input, with source and drain on a slowly rising copy of the
  strobe, return most of that charge. Full-scale dummies overshot to +4 mV on Z once the weak tail
  was in.
- REF got 16 pF, so the kick it sees is close to the kick on Z.

Measured 12 ns after the strobe, the kick is now under 0.4 mV on Z and 0.7 mV on REF at all three
corners. During the decision itself both nodes still swing by 2.6 to 7 mV peak to peak, because the
dummies act faster than the pair draws its charge.

Decisions that ignored the input
--------------------------------

With the 4/0.15 tail, the comparator resolved within 0.5 ns of the strobe and its decision was not
monotonic in Z - REF (an ideal-source sweep at fast_hot gave 1 at -20 mV and 0 at +10 mV). The
decision was a race set by edge coupling and node capacitance. The 0.5/2 tail gives 4 to 13 ns of
integration, and the sweep is monotonic at every corner.

Threshold
---------

A width ratio moved the threshold little (a 20 % ratio gave 0.5 to 2.5 mV over the corners),
because the drain capacitance grows with the current and the two cancel. A length ratio changes the current alone.
Both lengths are kept inside one model bin (1 to 2 um), so the threshold does not come from a bin
edge.

Minimum-size latch devices gave a sigma of 3.2 mV at fast_hot (8 samples), against 1.1 mV at tt.
The 3/0.5 latch devices brought fast_hot to 1.2 mV.

Note that signoff runs ngspice with ``ngbehavior=hsa`` from its own start-up file. A bare ngspice
run of the same deck without that file gave a different threshold (+4.8 against -7.5 mV on the
first cut at fast_hot), so debug runs must copy signoff's ``.spiceinit``.

Results
-------

Schematic, ``benches/offset.sp`` and scratch decks for the nominal threshold, kick and decision
time. The mean and sigma are over the fixed-seed samples shown.

========== ================= ====================== ============== ============= =============
corner     nominal threshold mean and sigma         kick Z / REF   decision time idle current
========== ================= ====================== ============== ============= =============
tt         +2.61 mV          +2.65, 0.99 mV (30)    +0.26 / +0.35  9.5 ns        0.08 uA
slow_cold  +1.97 mV          sigma 1.29 mV (8)      +0.37 / +0.63  12.6 ns       0.04 uA
fast_hot   +3.12 mV          sigma 1.23 mV (8)      -0.11 / +0.05  7.4 ns        0.60 uA
========== ================= ====================== ============== ============= =============

The kick is in mV, 12 ns after the strobe. The decision time runs from the bench's falling clock
edge to OUT crossing VDD/2. The idle current is taken with CLK running and EN low.

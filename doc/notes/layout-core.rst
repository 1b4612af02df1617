Core layout, first cut
======================

The core is drawn by ``layout/core.tcl``, run in Magic in batch by ``make gds``. The script
reads core, ftfn and ota from their netlists, flattens them and places every device with the
kit's own generators (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1). Nothing in it counts
devices or names nets of its own, so a resized or regrouped netlist only needs a rerun. The wires
are plain painted rectangles:

- devices sit in rows, bottom-aligned, 1.4 um apart,
- the sources, drains and guard rings of a row leave downwards and its gates and upper resistor
  ends upwards, each on a first-metal stub and a via to second metal just outside the row,
- the channel under each row has two zones of third-metal tracks, one for the row below and
  one for the row above, packed left to right with one straight track a net,
- a net that reaches more than one zone, or carries a label, has a fourth-metal trunk with a
  via at each of its tracks. Trunks of nets that reach a MIM row run in a spine on the left,
  clear of the plates. Every other trunk runs over the devices near its own pins.

Ports are labelled on their trunks in the top cell, and so are Y and yc.

Rows
----

From the bottom up:

============================== ==============================================================
Rows                           Contents
============================== ==============================================================
OTA pair                       every NMOS set of one size and body, interleaved
OTA NMOS mirror                nd, no and nl units, interleaved
OTA odd parts                  sets of fewer than four devices on VSS or VDD
OTA Rs and mirror resistors    each A-side resistor beside its B side
OTA PMOS mirror and cascode    mirror units in one row set, cascodes in the next
FTFN NMOS, FTFN PMOS           in netlist order
FTFN and core resistors        R and Rlead as strips side by side
MIM                            every capacitor as units of at most 30 by 30 um
============================== ==============================================================

A matched set fills its slots in reading order, and slot p mirrors slot N-1-p, so every group of
the set (for example xna_base, xnb_base, xmpa) with an even count has its centroid at the centre
of the array. Each matched row has a dummy at each end, with all its terminals on the body.

A MOS keeps the netlist's fingers in a matched set. Elsewhere a finger wider than 10 um is split
into more fingers of the same total width. Under L = 0.26 um the generator puts every other gate
contact below the channel, where the stubs leave, so such a device is drawn finger by finger.
A resistor longer than 50 um is drawn as equal strips joined in series by first metal, and a
resistor whose body is not VSS (xrpd, xrpt and the other PMOS degeneration resistors) sits in
the generator's n-well guard ring. NMOS sets whose body is not VSS get a deep n-well row each,
drawn as in the deep n-well test cell, with 4.6 um kept clear around the n-well ring.

Results
-------

Figures from ``signoff run signoff/core.toml`` on the extracted layout, with the estimated wire
loads taken out of the schematic. The run passed.

========================== ===================================================================
Check                      Result
========================== ===================================================================
DRC                        0 in KLayout's deck, 0 in Magic's full rules
LVS                        453 devices and 20 ports match
core.area_um2              183,510 (342 by 537 um)
core.wiring_fF             10,425
planted fault              caught by LVS
========================== ===================================================================

The unity-gain frequencies are from ``signoff sim signoff/core.toml pm`` at each corner on the same
extracted netlist.

========== ============ ==========================
Corner     pm_deg       unity gain of the loop
========== ============ ==========================
tt         71.7         40.1 MHz
slow_cold  75.1         34.6 MHz
fast_hot   69.8         32.9 MHz
========== ============ ==========================

The schematic with its wire estimates gave 76.4 degrees at 43.5 MHz at tt
(``signoff sim signoff/core.toml pm --corner tt --schematic``).

Times on this machine: ``make gds`` 3.5 s, ``signoff extract`` 16 s, DRC 29 s, LVS 19 s, and the
whole run 63 s.

The extracted netlist is flat. Magic numbers the devices (X0, X1 and so on), so no device keeps
its path, and a bench that groups devices by block must use their nets. Nets keep the schematic's
path with underscores (xota_da, xota_sa_base, xftfn_gn), Y comes out as ``y``, and the joints
between resistor strips get generated names (net_130_78_310_75). The w = 0.35 um resistors of
the OTA come out as sky130_fd_pr__res_high_po_0p35 without a w.

Phase margin lost to the first routing
--------------------------------------

The first extraction (``signoff sim signoff/core.toml pm --corner tt``) gave 51.7 degrees at
22.5 MHz against 76.4 degrees on the schematic. Every trunk then ran in the spine on the left and
the FTFN's NMOS and PMOS rows were four rows apart, so each FTFN net crossed most of the block.
The extracted wiring (coupling capacitors of ``signoff extract signoff/core.toml core`` summed
net by net) put 188 fF on gn, 146 fF on ng, 140 fF on b1 and b2 and 276 fF on X, against
estimates of 20 to 50 fF. We moved every trunk that does not reach a MIM row over the devices
next to its pins and put the FTFN's two rows side by side. gn then carries 34 fF, ng 25 fF, b1
and b2 39 and 42 fF and X 222 fF, and the margin is 71.7 degrees at tt.

Problems met while drawing
--------------------------

- Resistors whose body is VDD shorted VDD to the substrate through the generator's p-tap ring.
  They now get the n-well guard ring.
- Two generator cells of different sizes got the same name, because the generator names a cell
  by a 30-bit hash of its parameters and draws into an existing cell of that name. The script
  checks the name first and adds a key until it is new.
- Tcl divided integer widths and lengths as integers (122/3 gave 40), so LVS reported R at
  120 um and xmpo at 64 um. Every division is now in floating point.
- The first DRC run gave 35 capm.2b and 39 capm.11 errors where tracks passed under the MIM
  rows, and 19,424 via2.4a errors from second-metal stubs narrower than their via. MIM rows now
  keep 1.2 um clear, and the stubs are 0.28 um wide.

Deep n-well trial
-----------------

With a copy of the OTA netlist in which every pair unit had its body on its own source node,
the same script drew 28 rows (each segment side in its own deep n-well), DRC was clean and LVS
matched 453 devices and 20 ports, at 300,980 um2. The revised OTA, with one body node a segment,
needs half as many wells.

Planted fault
-------------

``tests/faults/gate_bar_first_finger.patch`` draws the gate bar of every multi-finger MOS across
its first gate contact only, so the other fingers are left with floating gates. LVS catches it
(787 NMOS in the layout against 44 after parallel merging).

Open points
-----------

- The OTA's revised netlist (deep n-well pair on the tail node, per-segment mirrors, C2 of
  20 pF) has not been drawn. The script takes it by a rerun.
- Supplies are minimum-width tracks and trunks, and their drop has not been checked.
- The FTFN rows are in netlist order. Its input pairs are adjacent but not interleaved.

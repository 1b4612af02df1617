Deep n-well test cell
=====================

The OTA pair will sit in deep n-well with its body on its segment's tail node, so we drew one
device that way before the array. ``layout/dnwell_test.tcl`` places the kit generator's
nfet_01v8 (W/L = 4/0.5, with its own p-tap guard ring) and paints around it:

- p-well over the isolated region, 0.6 um beyond the device's well,
- deep n-well 1.03 um beyond that,
- an n-well ring 1.43 um wide on the deep n-well's edge (0.4 um outside, 1.03 um inside) with an
  n-tap strip on metal1 (VDD),
- a p-tap ring 1.5 um outside the n-well ring on the substrate (VSS).

The guard ring of the device is its body, labelled B, apart from VSS.

Result
------

The cell was run against a one-device schematic in a scratch configuration of kind analog
(``build/dnw/dnwell.toml``).

======================================== ==================================================
Run                                      Result
======================================== ==================================================
``signoff extract``                      ``X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=0.5``
                                         with ad/as/pd/ps, body on the isolated p-well (B)
``signoff run --only drc,lvs``, LVS      1 device and 6 ports match
``signoff run --only drc,lvs``, DRC      no violation in KLayout's deck or Magic's rules
area                                     137.29 um2
======================================== ==================================================

The first DRC run gave 8 KLayout and 16 Magic errors of li.5 at the corners of the tap rings,
where the local interconnect was painted flush with the contact strips. Every tap strip now has
0.08 um of local interconnect beyond its contact, and the rerun was clean.

The extracted netlist carries the well junction as a wiring capacitance from B to VDD (4.3 fF
here), so the pair's tail nodes will see it once the array is drawn. No junction diode is
extracted. Deep n-well regions must be 6.3 um apart and 4.5 um from any other n-well, so every
isolated segment is drawn as one region with its units inside it, away from the PMOS rows.

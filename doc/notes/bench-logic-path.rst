Logic image not found from a clone
==================================

In the first run of ``.ci/run`` from a fresh clone, every calibration
transient ended with done still low, and ngspice warned that the
co-simulator had 0 inputs and 0 outputs against the instance's 3 and 25.

Cause
-----

The bench gave d_cosim the logic image by its absolute path, and the
clone's folder name held capitals. ngspice folds a model's strings to lower
case, so the path named no file and Icarus started with no module. The
same deck from a folder with a lower-case path ran correctly, which hid
the fault until the clone. Standalone decks showed it with any capital in
the path (``/tmp/lead/cX0qg/cal_sar.vvp`` failed, ``/tmp/lead/c.x0qg/...``
did not).

Fix
---

The bench copies the image into its run folder and names it by its bare
file name, and it now fails on ngspice's co-simulator count warning
rather than running on with a dead logic.

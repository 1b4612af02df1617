Whole circuit with the extracted core
=====================================

Once core was drawn, every bench of the whole circuit took its extracted netlist (capacitance
only) in place of the schematic with estimated wire loads. Two things changed.

Calibration run time
--------------------

The calibration bench timed out. With the schematic the search transient took about 10 minutes
a corner. With the extracted core (its flat netlist has the MOS devices and resistor strips of
the drawing plus several thousand coupling capacitors) the same transient took 38 to 40 minutes
in ``signoff sim signoff/anobiq.toml cal``, and the bench's 40-minute limit stopped it before the
small-signal runs at the held code. We raised the bench's limit to 90
minutes. The clean-clone run of ``.ci/run`` then took 41 minutes against the 30 that CI aims at.

Frequency at the reset code
---------------------------

The drawn core adds capacitance at Z and Y that the wire estimates (60 fF at Z, 50 fF at Y)
did not cover. At the reset code f0 moved from about -6 % to -13.5 % at tt, to -26.9 % at
slow_cold and +4.7 % at fast_hot, and the bandwidth fell from 490 to 456 kHz at tt and to
394 kHz at slow_cold. The search still calibrates f0 within 3 % at every corner, but at
slow_cold it holds code 60 of 63, so little tuning range is left for mismatch. The fix is to
resize C1's and C2's MIM for the extracted capacitance so that the reset code centres f0 at tt
again; it is open (design review X1).

Model: one code high at fast_hot
================================

The model bench (``signoff sim signoff/anobiq.toml model``, extracted core) holds the same code as
the transistors' own search at tt and slow_cold, and one code higher at fast_hot. The figures are
from the clean-clone run of ``.ci/run`` with C1 at 8.8 pF:

.. list-table::
   :header-rows: 1

   * - corner
     - model, held code and f0
     - transistors, held code and f0
     - ``model.f0_agree_pct``
   * - tt
     - 22, +0.96 %
     - 22, +0.93 %
     - +0.03 %
   * - slow_cold
     - 42, +2.17 %
     - 42, +2.28 %
     - -0.11 %
   * - fast_hot
     - 8, +1.71 %
     - 7, +0.12 %
     - +1.58 %

The row (within 2 %) is met at fast_hot with 0.4 % to spare, because one code there is about 1.5 %
of f0. The model's f0 at its own code agrees with the .ac of the whole circuit within 0.11 % at
every corner, so the difference is in the model's phase detector: the transistors read the trial
at code 8 as f0 high and the model reads it as f0 low.

With C1 at 8.05 pF the same split stood one code lower (model 6, transistors 5, +1.70 %). There
the model read code 6 3.3 mV low at the strobe, about 2.4 ns of Z's fundamental, with its codes
about 12.6 mV apart, so its boundary sat a quarter of a code above the transistors'. That was
not measured again at 8.8 pF. The terms that the model leaves out are of that size: REF against
Z's one-period mean (-0.8 and +1.6 ns at tt and slow_cold in the budget, not measured at
fast_hot) and the comparator's kickback on Z, which the tone run does not strobe. We have not
traced which of them it is. A bench that reads REF against Z's mean under the tone would be the
next step before the model is trusted for the half step at fast_hot.

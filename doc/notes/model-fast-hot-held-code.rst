Model: one code high at fast_hot
================================

The model bench (``signoff sim signoff/anobiq.toml model``, extracted core) holds the same code as
the transistors' own search at tt and slow_cold, and one code higher at fast_hot:

.. list-table::
   :header-rows: 1

   * - corner
     - model, held code and f0
     - transistors, held code and f0
     - ``model.f0_agree_pct``
   * - tt
     - 19, +0.61 %
     - 19, +0.60 %
     - +0.004 %
   * - slow_cold
     - 38, +2.12 %
     - 38, +2.19 %
     - -0.06 %
   * - fast_hot
     - 6, +1.37 %
     - 5, -0.32 %
     - +1.70 %

The row (within 2 %) is met at fast_hot with 0.3 % to spare, because one code there is about 1.7 %
of f0. The model's f0 at its own code agrees with the .ac of the whole circuit within 0.05 % at
every corner, so the difference is in the model's phase detector.

At fast_hot the transistors read code 6 as f0 high and the model reads it 3.3 mV low at the
strobe, about 2.4 ns of Z's fundamental at 0.224 V peak. The model's codes lie about 12.6 mV apart
there, so its boundary sits a quarter of a code above 6. The terms that the model leaves out are of
that size: REF against Z's one-period mean (-0.8 and +1.6 ns at tt and slow_cold in the budget, not
measured at fast_hot) and the comparator's kickback on Z, which the tone run does not strobe.
We have not traced which of them it is. A bench that reads REF against Z's mean under the tone
would be the next step before the model is trusted for the half step at fast_hot.

.. Written by make model-table (model/figures.py) from
.. build/signoff/table.model/spec/model; do not edit.

.. list-table:: S21 at 10 GHz and supply current, transistors against the model
   :header-rows: 1

   * - Corner
     - S21 fwd
     - Model
     - S21 rev
     - Model
     - Larger error
     - Supply current
     - Model
   * - tt
     - 16.28 dB
     - 16.30 dB
     - 16.33 dB
     - 16.35 dB
     - 0.022 dB
     - 29.1 mA
     - 29.1 mA
   * - slow_cold
     - 14.78 dB
     - 14.77 dB
     - 14.82 dB
     - 14.81 dB
     - 0.011 dB
     - 23.4 mA
     - 23.4 mA
   * - slow_hot
     - 14.39 dB
     - 14.35 dB
     - 14.43 dB
     - 14.39 dB
     - 0.044 dB
     - 34.1 mA
     - 34.1 mA
   * - fast_cold
     - 17.86 dB
     - 17.94 dB
     - 17.92 dB
     - 17.99 dB
     - 0.070 dB
     - 24.8 mA
     - 24.8 mA

The figures come from the model bench (``signoff sim signoff/cauda.toml model
--samples 0``) on the extracted core at each corner. The supply current
includes iref, as in the supply bench.

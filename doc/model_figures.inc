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
     - 16.24 dB
     - 16.32 dB
     - 16.28 dB
     - 0.037 dB
     - 29.1 mA
     - 29.1 mA
   * - slow_cold
     - 14.77 dB
     - 14.70 dB
     - 14.81 dB
     - 14.74 dB
     - 0.075 dB
     - 23.4 mA
     - 23.4 mA
   * - slow_hot
     - 14.39 dB
     - 14.28 dB
     - 14.43 dB
     - 14.32 dB
     - 0.107 dB
     - 34.1 mA
     - 34.1 mA
   * - fast_cold
     - 17.86 dB
     - 17.87 dB
     - 17.91 dB
     - 17.93 dB
     - 0.015 dB
     - 24.8 mA
     - 24.8 mA

The figures come from the model bench (``signoff sim signoff/cauda.toml model
--samples 0``) on the extracted core at each corner. The supply current
includes iref, as in the supply bench.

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
     - 16.80 dB
     - 16.75 dB
     - 16.73 dB
     - 16.68 dB
     - 0.057 dB
     - 29.2 mA
     - 29.2 mA
   * - slow_cold
     - 14.94 dB
     - 14.87 dB
     - 14.88 dB
     - 14.81 dB
     - 0.065 dB
     - 23.4 mA
     - 23.4 mA
   * - slow_hot
     - 14.29 dB
     - 14.14 dB
     - 14.23 dB
     - 14.09 dB
     - 0.147 dB
     - 33.1 mA
     - 33.1 mA
   * - fast_cold
     - 18.98 dB
     - 18.99 dB
     - 18.89 dB
     - 18.90 dB
     - 0.008 dB
     - 25.4 mA
     - 25.4 mA

The figures come from the model bench (``signoff sim signoff/cauda.toml model
--samples 0``) on the extracted core at each corner. The supply current
includes iref, as in the supply bench.

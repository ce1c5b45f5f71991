.. Written by make sweep (model/sweep.py) from the behavioural model fitted at
.. tt; do not edit.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Gain, fwd
     - Output P1dB, fwd
     - Gain, rev
     - Output P1dB, rev
   * - 7 GHz
     - 17.3 dB
     - -3.2 dBm
     - 17.2 dB
     - -3.2 dBm
   * - 8 GHz
     - 17.0 dB
     - -3.2 dBm
     - 17.0 dB
     - -3.2 dBm
   * - 9 GHz
     - 16.8 dB
     - -3.2 dBm
     - 16.8 dB
     - -3.2 dBm
   * - 10 GHz
     - 16.7 dB
     - -3.3 dBm
     - 16.7 dB
     - -3.3 dBm
   * - 11 GHz
     - 16.7 dB
     - -3.3 dBm
     - 16.6 dB
     - -3.3 dBm
   * - 12 GHz
     - 16.7 dB
     - -3.3 dBm
     - 16.6 dB
     - -3.4 dBm
   * - 13 GHz
     - 16.7 dB
     - -3.4 dBm
     - 16.7 dB
     - -3.4 dBm

All 224 points ran.

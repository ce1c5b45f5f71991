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
     - 16.1 dB
     - -3.8 dBm
     - 16.2 dB
     - -3.7 dBm
   * - 8 GHz
     - 16.3 dB
     - -3.7 dBm
     - 16.3 dB
     - -3.6 dBm
   * - 9 GHz
     - 16.3 dB
     - -3.6 dBm
     - 16.4 dB
     - -3.6 dBm
   * - 10 GHz
     - 16.3 dB
     - -3.6 dBm
     - 16.3 dB
     - -3.5 dBm
   * - 11 GHz
     - 16.1 dB
     - -3.6 dBm
     - 16.2 dB
     - -3.6 dBm
   * - 12 GHz
     - 15.9 dB
     - -3.6 dBm
     - 15.9 dB
     - -3.6 dBm
   * - 13 GHz
     - 15.5 dB
     - -3.7 dBm
     - 15.6 dB
     - -3.7 dBm

All 224 points ran.

.. Written by make compare (python3 -m meas.compare) from the runs named
   below; edit the generator, not this file.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, tt / worst
     - Extracted, tt / worst
   * - ``s21_fwd``
     - at least 9 dB
     - 22.7 / 20.6 (slow_hot)
     - 16.3 / 14.4 (slow_hot)
   * - ``s21_rev``
     - at least 9 dB
     - 22.7 / 20.6 (slow_hot)
     - 16.3 / 14.4 (slow_hot)
   * - ``flat_fwd``
     - at most 3 dB
     - 0.699 / 1.18 (slow_cold)
     - 1.52 / 1.85 (slow_cold)
   * - ``s11_fwd``
     - at most -7 dB
     - -15.9 / -15.6 (slow_cold)
     - -16.6 / -15.2 (fast_cold)
   * - ``s22_fwd``
     - at most -7 dB
     - -17.7 / -16.8 (fast_cold)
     - -21.2 / -19.5 (slow_hot)
   * - ``s12_fwd``
     - at most -30 dB
     - -67.1 / -65 (slow_cold)
     - -72.8 / -68.3 (slow_hot)
   * - ``k_fwd``
     - at least 1
     - 9.52 / 8.06 (slow_cold)
     - 9.94 / 8.51 (slow_cold)
   * - ``k_rev``
     - at least 1
     - 9.52 / 8.06 (slow_cold)
     - 9.9 / 8.47 (slow_cold)
   * - ``p1db_fwd``
     - at least -15 dBm
     - -0.655 / -2.79 (slow_cold)
     - -1.98 / -4.35 (slow_cold)
   * - ``p1db_rev``
     - at least -15 dBm
     - -0.655 / -2.79 (slow_cold)
     - -1.98 / -4.36 (slow_cold)
   * - ``vc_peak``
     - at most 1.6 V
     - 1.39 / 1.46 (fast_cold)
     - 1.35 / 1.42 (fast_cold)
   * - ``idd``
     - at most 64 mA
     - 29.1 / 29.1 (tt)
     - 29.1 / 29.1 (tt)
   * - ``s21_tempco``
     - at most 1.5 dB
     - 0.42 / 0.587 (slow_cold)
     - 0.21 / 0.385 (slow_cold)
   * - ``nf_fwd``
     - at most 6 dB
     - 5.87 / 6.59 (slow_hot)
     - 6.6 / 7.49 (slow_hot)
   * - ``switch_vc_peak``
     - at most 1.6 V
     - 1.31 / 1.4 (fast_cold)
     - 1.27 / 1.34 (fast_cold)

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
     - 20.6 / 18 (slow_hot)
     - 16.8 / 14.3 (slow_hot)
   * - ``s21_rev``
     - at least 9 dB
     - 20.6 / 18 (slow_hot)
     - 16.7 / 14.2 (slow_hot)
   * - ``flat_fwd``
     - at most 3 dB
     - 0.371 / 0.922 (slow_cold)
     - 0.465 / 0.773 (slow_cold)
   * - ``s11_fwd``
     - at most -7 dB
     - -16.5 / -15 (slow_hot)
     - -15.1 / -14 (slow_hot)
   * - ``s22_fwd``
     - at most -7 dB
     - -18.9 / -18.1 (slow_hot)
     - -17.4 / -16.1 (slow_hot)
   * - ``s12_fwd``
     - at most -30 dB
     - -70.9 / -69.2 (slow_cold)
     - -74.4 / -70.3 (slow_hot)
   * - ``k_fwd``
     - at least 1
     - 3.41 / 2.71 (slow_cold)
     - 3.3 / 2.68 (slow_cold)
   * - ``k_rev``
     - at least 1
     - 3.41 / 2.71 (slow_cold)
     - 3.29 / 2.68 (slow_cold)
   * - ``p1db_fwd``
     - at least -15 dBm
     - -1.08 / -3.48 (slow_cold)
     - -2.01 / -4.54 (slow_cold)
   * - ``p1db_rev``
     - at least -15 dBm
     - -1.08 / -3.48 (slow_cold)
     - -2.01 / -4.54 (slow_cold)
   * - ``vc_peak``
     - at most 1.6 V
     - 1.44 / 1.51 (fast_cold)
     - 1.41 / 1.45 (fast_cold)
   * - ``idd``
     - at most 64 mA
     - 29.2 / 29.2 (tt)
     - 29.2 / 29.2 (tt)
   * - ``s21_tempco``
     - at most 1.5 dB
     - 0.557 / 0.752 (slow_cold)
     - 0.448 / 0.647 (slow_cold)
   * - ``nf_fwd``
     - at most 6 dB
     - 6.02 / 6.93 (slow_hot)
     - 6.5 / 7.54 (slow_hot)
   * - ``switch_vc_peak``
     - at most 1.6 V
     - 1.35 / 1.43 (fast_cold)
     - 1.32 / 1.4 (fast_cold)

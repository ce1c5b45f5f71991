.. Written by make rows (meas/rows.py) from build/signoff/cauda/spec/values.csv; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - Worst
     - At
     - Limit
     - Netlist
   * - bdcell_vc_peak
     - bdcell
     - 1.356 V
     - 1.421 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - bdcell_gm_spread
     - bdcell
     - 0.01659
     - 0.01659
     - tt, sigma/mean of 30 samples
     - at most 0.05
     - extracted
   * - mirror_error
     - bias
     - 0.08771 %
     - 3.611 %
     - slow_hot
     - at most 6 %
     - extracted
   * - bias_vc_rise
     - bias
     - 0.113 V
     - 0.113 V
     - tt
     - at most 0.16 V
     - extracted
   * - boost_gm_spread
     - boost
     - 0.01678
     - 0.01678
     - tt, sigma/mean of 30 samples
     - at most 0.05
     - extracted
   * - p1db_fwd
     - compress
     - -2.011 dBm
     - -4.538 dBm
     - slow_cold
     - at least -15 dBm
     - extracted
   * - p1db_rev
     - compress
     - -2.012 dBm
     - -4.536 dBm
     - slow_cold
     - at least -15 dBm
     - extracted
   * - vc_peak
     - compress
     - 1.414 V
     - 1.45 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - function_tt
     - function
     - 16.73 dB
     - 16.73 dB
     - tt
     - at least 9 dB
     - extracted
   * - function
     - function
     - 16.73 dB
     - 14.23 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - ind_q
     - ind
     - 10
     - 10
     - tt
     - at least 9.99 and at most 10.01
     - model only
   * - match_gain_dir_levels
     - match
     - 0.2632 dB
     - 0.3025 dB
     - fast_cold dir_margin=0.3 sample 23
     - at most 1 dB
     - extracted
   * - match_phase_dir_levels
     - match
     - 1.275 deg
     - 1.313 deg
     - slow_hot dir_margin=0.3 sample 30
     - at most 10 deg
     - extracted
   * - match_gain
     - match
     - 0.2632 dB
     - 0.3025 dB
     - fast_cold sample 23
     - at most 1 dB
     - extracted
   * - match_phase
     - match
     - 1.275 deg
     - 1.313 deg
     - slow_hot sample 30
     - at most 10 deg
     - extracted
   * - model_gain
     - model
     - 16.68 dB
     - 14.09 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - model_s21
     - model
     - 0.0568 dB
     - 0.1471 dB
     - slow_hot
     - at most 0.5 dB
     - extracted
   * - nf_fwd
     - noise
     - 6.497 dB
     - 7.544 dB
     - slow_hot
     - at most 6 (stretch) dB
     - extracted
   * - nf_rev
     - noise
     - 6.501 dB
     - 7.549 dB
     - slow_hot
     - at most 6 (stretch) dB
     - extracted
   * - s21_fwd
     - sparam
     - 16.8 dB
     - 14.29 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - s21_rev
     - sparam
     - 16.73 dB
     - 14.23 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - flat_fwd
     - sparam
     - 0.4654 dB
     - 0.773 dB
     - slow_cold
     - at most 3 dB
     - extracted
   * - flat_rev
     - sparam
     - 0.4529 dB
     - 0.7649 dB
     - slow_cold
     - at most 3 dB
     - extracted
   * - s11_fwd
     - sparam
     - -15.12 dB
     - -13.99 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s22_fwd
     - sparam
     - -17.43 dB
     - -16.1 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s11_rev
     - sparam
     - -15.1 dB
     - -13.97 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s22_rev
     - sparam
     - -17.46 dB
     - -16.12 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s12_fwd
     - sparam
     - -74.38 dB
     - -70.28 dB
     - slow_hot
     - at most -30 dB
     - extracted
   * - s12_rev
     - sparam
     - -74.47 dB
     - -70.36 dB
     - slow_hot
     - at most -30 dB
     - extracted
   * - k_fwd
     - sparam
     - 3.3
     - 2.68
     - slow_cold
     - at least 1
     - extracted
   * - k_rev
     - sparam
     - 3.295
     - 2.679
     - slow_cold
     - at least 1
     - extracted
   * - iref_headroom
     - supply
     - 0.3269 V
     - 0.2298 V
     - slow_cold
     - at least 0.15 V
     - extracted
   * - mirror_error_dir_levels
     - supply
     - 0.09029 %
     - 3.618 %
     - slow_hot dir_margin=0.3
     - at most 6 %
     - extracted
   * - idd
     - supply
     - 29.19 mA
     - 29.19 mA
     - tt
     - at most 64 mA
     - extracted
   * - switch_vc_peak
     - switchover
     - 1.323 V
     - 1.402 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - switchover
     - switchover
     - 16.5 ns
     - 18.5 ns
     - slow_cold
     - at most 100 (stretch) ns
     - extracted
   * - s21_tempco
     - tempco
     - 0.4478 dB
     - 0.6472 dB
     - slow_cold, slow_hot
     - at most 1.5 dB
     - extracted

Every row of ``signoff/cauda.toml`` from ``signoff run signoff/cauda.toml``. Rows with mismatch
samples give the sample nearest the limit, and a statistic row its statistic.

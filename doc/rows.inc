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
     - 1.297 V
     - 1.367 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - bdcell_gm_spread
     - bdcell
     - 0.01796
     - 0.01796
     - tt, sigma/mean of 30 samples
     - at most 0.05
     - extracted
   * - mirror_error
     - bias
     - 0.09683 %
     - 1.15 %
     - slow_cold
     - at most 6 %
     - extracted
   * - bias_vc_rise
     - bias
     - 0.1449 V
     - 0.1499 V
     - slow_hot
     - at most 0.16 V
     - extracted
   * - boost_gm_spread
     - boost
     - 0.01076
     - 0.01076
     - tt, sigma/mean of 30 samples
     - at most 0.05
     - extracted
   * - p1db_fwd
     - compress
     - -1.981 dBm
     - -4.354 dBm
     - slow_cold
     - at least -15 dBm
     - extracted
   * - p1db_rev
     - compress
     - -1.982 dBm
     - -4.355 dBm
     - slow_cold
     - at least -15 dBm
     - extracted
   * - vc_peak
     - compress
     - 1.348 V
     - 1.417 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - function_tt
     - function
     - 16.27 dB
     - 16.27 dB
     - tt
     - at least 9 dB
     - extracted
   * - function
     - function
     - 16.27 dB
     - 14.39 dB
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
     - 0.2386 dB
     - 0.2704 dB
     - fast_cold dir_margin=0.3 sample 8
     - at most 1 dB
     - extracted
   * - match_phase_dir_levels
     - match
     - 0.9166 deg
     - 0.9683 deg
     - slow_hot dir_margin=0.3 sample 24
     - at most 10 deg
     - extracted
   * - match_gain
     - match
     - 0.2387 dB
     - 0.2705 dB
     - fast_cold sample 8
     - at most 1 dB
     - extracted
   * - match_phase
     - match
     - 0.9167 deg
     - 0.9685 deg
     - slow_hot sample 24
     - at most 10 deg
     - extracted
   * - model_gain
     - model
     - 16.3 dB
     - 14.35 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - model_s21
     - model
     - 0.0224 dB
     - 0.07035 dB
     - fast_cold
     - at most 0.5 dB
     - extracted
   * - nf_fwd
     - noise
     - 6.599 dB
     - 7.488 dB
     - slow_hot
     - at most 6 (stretch) dB
     - extracted
   * - nf_rev
     - noise
     - 6.592 dB
     - 7.48 dB
     - slow_hot
     - at most 6 (stretch) dB
     - extracted
   * - overdrive_margin
     - overdrive
     - 7.85 dB
     - 6.159 dB
     - fast_cold
     - at least 6 dB
     - extracted
   * - s21_fwd
     - sparam
     - 16.28 dB
     - 14.39 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - s21_rev
     - sparam
     - 16.33 dB
     - 14.43 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - flat_fwd
     - sparam
     - 1.515 dB
     - 1.85 dB
     - slow_cold
     - at most 3 dB
     - extracted
   * - flat_rev
     - sparam
     - 1.513 dB
     - 1.846 dB
     - slow_cold
     - at most 3 dB
     - extracted
   * - s11_fwd
     - sparam
     - -16.61 dB
     - -15.16 dB
     - fast_cold
     - at most -7 dB
     - extracted
   * - s22_fwd
     - sparam
     - -21.18 dB
     - -19.5 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s11_rev
     - sparam
     - -16.67 dB
     - -15.22 dB
     - fast_cold
     - at most -7 dB
     - extracted
   * - s22_rev
     - sparam
     - -21.21 dB
     - -19.53 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s12_fwd
     - sparam
     - -72.82 dB
     - -68.27 dB
     - slow_hot
     - at most -30 dB
     - extracted
   * - s12_rev
     - sparam
     - -72.82 dB
     - -68.27 dB
     - slow_hot
     - at most -30 dB
     - extracted
   * - k_fwd
     - sparam
     - 9.939
     - 8.506
     - slow_cold
     - at least 1
     - extracted
   * - k_rev
     - sparam
     - 9.898
     - 8.475
     - slow_cold
     - at least 1
     - extracted
   * - iref_headroom
     - supply
     - 0.3265 V
     - 0.2295 V
     - slow_cold
     - at least 0.15 V
     - extracted
   * - mirror_error_dir_levels
     - supply
     - 0.0944 %
     - 1.154 %
     - slow_cold dir_margin=0.3
     - at most 6 %
     - extracted
   * - idd
     - supply
     - 29.14 mA
     - 29.14 mA
     - tt
     - at most 64 mA
     - extracted
   * - switch_vc_peak
     - switchover
     - 1.267 V
     - 1.345 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - switchover
     - switchover
     - 17 ns
     - 19 ns
     - slow_cold
     - at most 100 (stretch) ns
     - extracted
   * - s21_tempco
     - tempco
     - 0.2099 dB
     - 0.3851 dB
     - slow_cold, slow_hot
     - at most 1.5 dB
     - extracted
   * - unit_current
     - units
     - 0.3013 %
     - 1.296 %
     - slow_cold
     - at most 3 %
     - extracted

Every row of ``signoff/cauda.toml`` from ``signoff run signoff/cauda.toml``. Rows with mismatch
samples give the sample nearest the limit, and a statistic row its statistic.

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
     - 1.422 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - bdcell_gm_spread
     - bdcell
     - 0.01567
     - 0.01567
     - tt, sigma/mean of 30 samples
     - at most 0.05
     - extracted
   * - mirror_error
     - bias
     - 0.5677 %
     - 0.8441 %
     - slow_hot
     - at most 6 %
     - extracted
   * - bias_vc_rise
     - bias
     - 0.1135 V
     - 0.1166 V
     - slow_hot
     - at most 0.16 V
     - extracted
   * - boost_gm_spread
     - boost
     - 0.01091
     - 0.01091
     - tt, sigma/mean of 30 samples
     - at most 0.05
     - extracted
   * - p1db_fwd
     - compress
     - -2.299 dBm
     - -4.814 dBm
     - slow_cold
     - at least -15 dBm
     - extracted
   * - p1db_rev
     - compress
     - -2.296 dBm
     - -4.812 dBm
     - slow_cold
     - at least -15 dBm
     - extracted
   * - vc_peak
     - compress
     - 1.409 V
     - 1.438 V
     - fast_cold
     - at most 1.6 V
     - extracted
   * - function_tt
     - function
     - 16.37 dB
     - 16.37 dB
     - tt
     - at least 9 dB
     - extracted
   * - function
     - function
     - 16.37 dB
     - 14.17 dB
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
     - 0.2475 dB
     - 0.2536 dB
     - slow_cold dir_margin=0.3 sample 30
     - at most 1 dB
     - extracted
   * - match_phase_dir_levels
     - match
     - 1.531 deg
     - 1.531 deg
     - tt dir_margin=0.3 sample 12
     - at most 10 deg
     - extracted
   * - match_gain
     - match
     - 0.2476 dB
     - 0.2536 dB
     - slow_cold sample 30
     - at most 1 dB
     - extracted
   * - match_phase
     - match
     - 1.531 deg
     - 1.531 deg
     - tt sample 12
     - at most 10 deg
     - extracted
   * - model_gain
     - model
     - 16.14 dB
     - 13.84 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - model_s21
     - model
     - 0.2394 dB
     - 0.3386 dB
     - slow_hot
     - at most 0.5 dB
     - extracted
   * - nf_fwd
     - noise
     - 6.599 dB
     - 7.62 dB
     - slow_hot
     - at most 6 (stretch) dB
     - extracted
   * - nf_rev
     - noise
     - 6.594 dB
     - 7.615 dB
     - slow_hot
     - at most 6 (stretch) dB
     - extracted
   * - overdrive_margin
     - overdrive
     - 7.255 dB
     - 6.372 dB
     - fast_cold
     - at least 6 dB
     - extracted
   * - s21_fwd
     - sparam
     - 16.38 dB
     - 14.17 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - s21_rev
     - sparam
     - 16.41 dB
     - 14.2 dB
     - slow_hot
     - at least 9 dB
     - extracted
   * - flat_fwd
     - sparam
     - 0.3716 dB
     - 0.5844 dB
     - slow_cold
     - at most 3 dB
     - extracted
   * - flat_rev
     - sparam
     - 0.3733 dB
     - 0.5851 dB
     - slow_cold
     - at most 3 dB
     - extracted
   * - s11_fwd
     - sparam
     - -14.19 dB
     - -13.26 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s22_fwd
     - sparam
     - -16.64 dB
     - -15.25 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s11_rev
     - sparam
     - -14.17 dB
     - -13.24 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s22_rev
     - sparam
     - -16.67 dB
     - -15.27 dB
     - slow_hot
     - at most -7 dB
     - extracted
   * - s12_fwd
     - sparam
     - -75.74 dB
     - -71.58 dB
     - slow_hot
     - at most -30 dB
     - extracted
   * - s12_rev
     - sparam
     - -75.76 dB
     - -71.58 dB
     - slow_hot
     - at most -30 dB
     - extracted
   * - k_fwd
     - sparam
     - 3.318
     - 2.672
     - slow_cold
     - at least 1
     - extracted
   * - k_rev
     - sparam
     - 3.308
     - 2.666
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
     - 0.5702 %
     - 0.8392 %
     - slow_hot dir_margin=0.3
     - at most 6 %
     - extracted
   * - idd
     - supply
     - 29.32 mA
     - 29.32 mA
     - tt
     - at most 64 mA
     - extracted
   * - switch_vc_peak
     - switchover
     - 1.321 V
     - 1.397 V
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
     - 0.2152 dB
     - 0.366 dB
     - slow_cold, slow_hot
     - at most 1.5 dB
     - extracted
   * - unit_current
     - units
     - 0.5895 %
     - 0.8948 %
     - slow_hot
     - at most 3 %
     - extracted

Every row of ``signoff/cauda.toml`` from ``signoff run signoff/cauda.toml``. Rows with mismatch
samples give the sample nearest the limit, and a statistic row its statistic.

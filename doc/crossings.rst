Corner crossings
================

The sign-off corners cover slow and cold, slow and hot, and fast and cold.
Three more crossings that the specification's ranges allow were run once
outside CI with ``make crossings``, on the shortest bench of each block and
the sparam and supply benches of the whole amplifier. Every run used the
schematic netlists and no mismatch. The configuration is
``benches/crossings.toml``, which adds these corners to the sign-off one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - VDD
     - Temperature
   * - fast_hot
     - ff, HBT bcs
     - bcs
     - 1.14 V
     - 85 C
   * - slow_fastpass
     - ss, HBT wcs
     - bcs
     - 1.14 V
     - 85 C
   * - fast_slowpass
     - ff, HBT bcs
     - wcs
     - 1.26 V
     - -20 C

Every row that these benches feed was met at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - fast_hot
     - slow_fastpass
     - fast_slowpass
   * - S21 at 10 GHz (dB)
     - sparam
     - 19.9
     - 14.3
     - 24.3
   * - highest S11, 8 to 12 GHz (dB)
     - sparam
     - -17.9
     - -18.0
     - -14.4
   * - lowest Rollett K, 0.1 to 40 GHz
     - sparam
     - 3.90
     - 4.01
     - 1.38
   * - supply current (mA)
     - supply
     - 30.2
     - 27.8
     - 30.3
   * - iref headroom (V)
     - supply
     - 0.33
     - 0.30
     - 0.36
   * - mirror error (%)
     - bias
     - 0.8
     - 3.4
     - 2.2
   * - collector rise at a DIR change (V)
     - bias
     - 0.12
     - 0.11
     - 0.12
   * - inward Gm at 10 GHz (mS)
     - bdcell
     - 67.9
     - 57.9
     - 80.3
   * - outward collector peak at -5 dBm (V)
     - bdcell
     - 1.30
     - 1.30
     - 1.42
   * - boost Gm at 10 GHz (mS)
     - boost
     - 56.1
     - 45.4
     - 72.9

The crossing of fast transistors with slow passives has the least stability
margin: K falls to 1.38 near 1.06 GHz, against 2.59 at the worst sign-off
corner. There the larger capacitors lower the coupling high-pass, and the
faster devices have more gain to close the loop through the supply. It is
the corner to rerun first after any change to the decoupling or the base
resistors.

Corner crossings
================

The sign-off corners cover slow and cold, slow and hot, and fast and cold.
Three more crossings that the specification's ranges allow were run once
outside CI with ``make crossings``, on the shortest bench of each block and
the sparam and supply benches of the whole amplifier. Every run used the
core and leaves extracted from their layouts, the reference proportional to
absolute temperature, and no mismatch. The configuration is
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
     - 18.4
     - 12.8
     - 20.2
   * - highest S11, 8 to 12 GHz (dB)
     - sparam
     - -16.1
     - -16.1
     - -14.3
   * - lowest Rollett K, 0.1 to 40 GHz
     - sparam
     - 3.81
     - 4.00
     - 1.59
   * - supply current (mA)
     - supply
     - 37.3
     - 33.1
     - 25.4
   * - iref headroom (V)
     - supply
     - 0.31
     - 0.29
     - 0.37
   * - mirror error (%)
     - bias
     - 0.6
     - 3.8
     - 2.2
   * - collector rise at a DIR change (V)
     - bias
     - 0.135
     - 0.120
     - 0.102
   * - inward Gm at 10 GHz (mS)
     - bdcell
     - 72.6
     - 60.4
     - 73.3
   * - outward collector peak at -5 dBm (V)
     - bdcell
     - 1.30
     - 1.30
     - 1.42
   * - boost Gm at 10 GHz (mS)
     - boost
     - 55.5
     - 44.4
     - 61.1

The crossing of fast transistors with slow passives still has the least
stability margin: K falls to 1.59, against 2.68 at the worst sign-off
corner (slow_cold). The larger capacitors lower the coupling high-pass
there, and the faster devices have more gain to close the loop through the
supply. On the schematic netlists with a constant reference the same
crossing gave 1.38. The reference now falls with temperature, which takes
gain away at cold, and the drawn wiring costs about 4 dB of gain. It is the
corner to rerun first after any change to the decoupling or the base
resistors. The supply current rises to 37.3 mA at fast_hot, because the
reference is 2.38 mA at 85 C. The specification bounds it at typical only.

Corner crossings
================

The sign-off corners cover slow and cold, slow and hot, and fast and cold.
Three more crossings that the specification's ranges allow were run once
outside CI with ``make crossings``, on the shortest bench of each block and
the sparam, supply and overdrive benches of the whole amplifier. Every run used the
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

The table gives each figure that these benches feed at each crossing, from
``make crossings`` on the core and leaves of this revision (the line feeds
in the terminations and the padding cut by the drawn wiring).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - fast_hot
     - slow_fastpass
     - fast_slowpass
   * - S21 at 10 GHz (dB)
     - sparam
     - 17.5
     - 12.2
     - 19.9
   * - highest S11, 8 to 12 GHz (dB)
     - sparam
     - -15.2
     - -15.4
     - -17.3
   * - lowest Rollett K, 0.1 to 40 GHz
     - sparam
     - 12.1
     - 21.5
     - 5.27
   * - supply current (mA)
     - supply
     - 37.1
     - 33.9
     - 24.9
   * - iref headroom (V)
     - supply
     - 0.31
     - 0.28
     - 0.37
   * - mirror error (%)
     - bias
     - 0.2
     - 1.0
     - 0.0
   * - collector kick at a DIR change (V)
     - bias
     - 0.173
     - 0.158
     - 0.130
   * - inward Gm at 10 GHz (mS)
     - bdcell
     - 70.2
     - 59.1
     - 70.6
   * - outward collector peak at -5 dBm (V)
     - bdcell
     - 1.24
     - 1.24
     - 1.36
   * - boost Gm at 10 GHz (mS)
     - boost
     - 58.3
     - 47.0
     - 63.8
   * - highest safe input less the input 1 dB point (dB)
     - overdrive
     - 6.02
     - 7.13
     - 8.87

One figure misses its row at fast_hot, and one is within 0.02 dB of its
row there; both are listed here:

- The collector kick at a DIR change is 0.173 V, over the 0.16 V of row
  ``bias_vc_rise`` (0.135 V before the line feeds). It stays within the
  sign-off corners (0.150 V at slow_hot). The line that loses its current
  now also settles 80 to 120 mV higher, and the kick rides on that. The
  collector peak itself is 1.20 V (bias bench), since the line starts below
  VDD by the same drop.
- The overdrive margin is 6.02 dB, 0.02 dB over the 6 dB of row
  ``overdrive_margin``: a collector reaches 1.6 V at -10.2 dBm, against an
  input 1 dB point of -16.1 dBm. A larger feed resistor would lower the
  lines further and add margin. fast_hot is run at 1.14 V. At 1.26 V the
  margin is 3.26 dB (1.6 V at -12.9 dBm), and it fails row
  ``overdrive_margin`` there (overdrive bench run once outside CI with
  fast_hot's models and temperature at 1.26 V, capacitance extraction).

The crossing of fast transistors with slow passives still has the least
stability margin, but the feed resistors damp the chokes, so that K is 5.27
there against 1.59 before them. The supply current rises to 37.1 mA at
fast_hot, because the reference is 2.38 mA at 85 C. The specification
bounds it at typical only.

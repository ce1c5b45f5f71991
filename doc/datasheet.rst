CAUDA datasheet
===============

CAUDA amplifies 7 to 13 GHz in either direction between its ports rfa and
rfb, with the direction chosen by the static pin DIR. This page gives its
simulated performance and the design values behind it. Every figure names
the bench, the corner and the netlist that produced it. All of them come from
the schematic netlists (leaf cells from xschem with estimated wire loads,
the hand-written core), because no part is drawn yet.

Operation
---------

DIR selects which device of each antiparallel pair is biased. The bias cell
passes its reference voltage to one bias line and clamps the other to ground.

.. list-table::
   :header-rows: 1

   * - DIR
     - vbf
     - vbr
     - devices on
     - signal path
   * - 0
     - reference (0.87 V at tt)
     - 0 V
     - inward devices of stage A, boost x to y, outward devices of stage B
     - rfa to rfb
   * - 1
     - 0 V
     - reference
     - the mirror image
     - rfb to rfa

The forward and reverse paths use different devices in the same roles, so
the two directions differ only by mismatch.

Performance over corners
------------------------

The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.14 V, -20 C),
slow_hot (ss, wcs, 1.14 V, 85 C) and fast_cold (ff, bcs, 1.26 V, -20 C). The
figures below are from ``signoff run signoff/cauda.toml`` on the schematic
netlists. Rows with mismatch give the worst of 30 samples at each corner.
Forward and reverse figures are equal at nominal, so one column serves both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - Worst
     - At
     - Limit
   * - S21 at 10 GHz
     - sparam
     - 19.6 dB
     - 15.6 dB
     - slow_hot
     - at least 9 dB
   * - Transient gain at 10 GHz, -40 dBm
     - function
     - 19.6 dB
     - 15.6 dB
     - slow_hot
     - at least 9 dB
   * - Gain ripple, 7 to 13 GHz
     - sparam
     - 0.40 dB
     - 0.95 dB
     - slow_hot
     - at most 3 dB
   * - Highest S11, 8 to 12 GHz
     - sparam
     - -15.9 dB
     - -14.5 dB
     - slow_cold
     - at most -7 dB
   * - Highest S22, 8 to 12 GHz
     - sparam
     - -18.4 dB
     - -17.1 dB
     - slow_cold
     - at most -7 dB
   * - S12 at 10 GHz
     - sparam
     - -72.1 dB
     - -68.7 dB
     - slow_hot
     - at most -30 dB
   * - Lowest Rollett K, 0.1 to 40 GHz
     - sparam
     - 3.46
     - 2.59
     - slow_cold
     - above 1
   * - Forward less reverse S21, magnitude
     - match
     - 0.31 dB
     - 0.39 dB
     - fast_cold
     - at most 1.0 dB
   * - Forward less reverse S21, phase
     - match
     - 0.91 deg
     - 0.92 deg
     - slow_cold
     - at most 10 deg
   * - Output 1 dB compression at 10 GHz
     - compress
     - -1.4 dBm
     - -2.8 dBm
     - slow_hot
     - at least -15 dBm
   * - Highest collector voltage up to the 1 dB drive
     - compress
     - 1.44 V
     - 1.52 V
     - fast_cold
     - below 1.6 V
   * - Supply current, iref included
     - supply
     - 29.2 mA
     -
     - tt only
     - at most 64 mA
   * - Noise figure at 10 GHz (stretch)
     - noise
     - 6.1 dB
     - 6.6 dB
     - slow_hot
     - at most 6 dB
   * - Settling after a DIR change (stretch)
     - switchover
     - 18.5 ns
     - 23.5 ns
     - slow_hot
     - at most 100 ns
   * - Highest collector voltage across both DIR edges
     - switchover
     - 1.34 V
     - 1.46 V
     - fast_cold
     - at most 1.6 V

The noise figure misses its stretch row at every corner but fast_cold. The
largest added noise comes from the inward devices, their base resistors, the
termination of the outer line and the boost base resistors (noise bench,
post.log, five largest groups).

.. image:: sparam_tt.png

.. image:: compress_tt.png

Both plots are written by ``make sim`` (``meas/plot.py``) from the sparam
and compress benches at tt on the schematic netlists.

Devices
-------

Every gain device is an array of units, an npn13G2 with Nx = 1 and its own
44 ohm rppd ballast, biased at 0.5 mA. Each device has one coupling
capacitor and one base resistor of 4 kohm divided by its unit count, so the
base-current drop per unit is the same in every device and in the
reference.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Current
     - Coupling
     - Base resistor
     - Gm at 10 GHz (tt)
   * - inward
     - 12
     - 6 mA
     - 250 fF
     - 333 ohm
     - 68.8 mS (bdcell bench)
   * - outward
     - 7
     - 3.5 mA
     - 80 fF
     - 571 ohm
     - 32.9 mS (bdcell bench)
   * - boost, each way
     - 16
     - 8 mA
     - 100 fF
     - 250 ohm
     - 58.3 mS (boost bench)
   * - reference
     - 4
     - 2 mA
     -
     - 1 kohm
     -

The small base resistors put a high-pass at 1.5 to 2 GHz in front of every
device. It keeps the low-frequency loop through the supply below unity, at
the cost of about 0.5 dB of noise figure.

Lines and passives
------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - line section L (two taps a line, L/2 at the ends)
     - 0.6 nH, Q of 10 at 10 GHz
   * - choke, one a line at its terminated end
     - 5 nH, Q of 10 at 10 GHz
   * - tap padding, each line at each cell
     - 100 fF
   * - termination
     - 50 ohm rppd in series with 2 x 4.9 pF
   * - DC block at each port
     - 1.8 pF
   * - supply decoupling
     - 37 pF, beside 59 pF in series with 3.3 ohm

The inductor model has a series resistance of 0.3 ohm per nH and a parallel
resistance set for a Q of exactly 10 at 10 GHz (ind bench: Q of 13.6, 10.0
and 7.8 at 7, 10 and 13 GHz). The damped branch of the decoupling holds the
resonance of the 1 nH bond wire with the on-chip capacitance: the supply
node peaks at 9.3 ohm near 0.54 GHz, against 492 ohm near 1.31 GHz with
15 pF of plain decoupling (AC run of the decoupling and bond wire alone, made
in the review of the changed plan).

Bias
----

.. list-table::
   :header-rows: 1

   * - Figure (bias bench)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - unit current (mA)
     - 0.504
     - 0.475
     - 0.479
     - 0.524
   * - mirror error (%)
     - +0.2
     - -1.0
     - -3.3
     - +2.4
   * - on line (V)
     - 0.869
     - 0.917
     - 0.834
     - 0.896
   * - iref headroom to VDD (V)
     - 0.33
     - 0.22
     - 0.30
     - 0.36
   * - line rise, 10 to 90% (ns)
     - 9.7
     - 11.5
     - 12.6
     - 8.3
   * - line fall, 90 to 10% (ns)
     - 15.7
     - 18.7
     - 19.3
     - 12.7
   * - collector rise at a DIR change (V)
     - 0.112
     - 0.102
     - 0.088
     - 0.133

The PMOS line switches are 108/0.13 um. An always-on PMOS of 4 of their 54
fingers sits in the reference's own base path, so the reference sees the
same switch drop as the gain devices. The NMOS clamps pull the off line to
ground through 244 ohm, and each line has 24.6 pF of decoupling.

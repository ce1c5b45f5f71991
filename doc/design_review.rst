Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and again after the first whole-amplifier
simulation changed it. A further set of cases came from a second reading of
the plan. Each finding below gives its failing case, its severity, the fix
(or the reason for none) and the test or run that covers it. Figures are
those of the reviews, which were estimates by hand arithmetic and short
simulations, unless a run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit draws each npn13G2 instance's area with a 10% sigma whatever
       its Nx. One instance per device gives a forward less reverse S21 sigma
       of 0.4 to 0.8 dB, so 30 samples at four corners exceed 1.0 dB.
     - blocks a requirement
     - Every gain and reference device is built from separate Nx = 1 units
       at 0.5 mA, each with its own emitter ballast.
     - The bdcell and boost benches with 30 mismatch samples (rows
       ``bdcell_gm_spread`` and ``boost_gm_spread``), and the match bench with
       30 samples at every corner (rows ``match_gain``, ``match_phase``).
   * - R2
     - At fast_cold the collector of an output device peaks at 1.54 to
       1.74 V at the 1 dB compression drive.
     - blocks a requirement
     - The outward devices are sized from the peak, 7 units at 3.5 mA.
     - The compress bench at every corner with the peak at every tap, x and
       y (row ``vc_peak``), and the bdcell bench's outward collector peak
       (row ``bdcell_vc_peak``).
   * - R3
     - A model fitted to the whole-amplifier results of the same corner
       would match the transistors by construction.
     - blocks a requirement
     - The model command runs the block decks itself and compares the
       cascade with its own whole-amplifier run.
     - Not built yet: the model bench and the row ``model_s21`` are on the
       pending list.
   * - R4
     - At slow_hot the HBT beta falls near 230, so base current takes 11 to
       15% of a 1 mA reference, and a follower helper does not fit in 1.14 V.
     - blocks a requirement
     - iref is 2 mA into four reference units, every base resistor is the
       same value per unit, and a small always-on PMOS in the reference's
       base path tracks the line switch.
     - The supply and bias benches print the iref pin voltage and the mirror
       error at every corner (rows ``iref_headroom``, ``mirror_error``).
   * - R5
     - Stage A drives an open end and stage B a doubly loaded line, so one
       cell cannot give the planned split of gain.
     - blocks a requirement
     - The budget is set by device role: inward, boost and outward Gm.
     - The block benches print each role's Gm, and the sparam bench S21 at
       every corner.
   * - R6
     - With only the leaf cells listed, the wiring of the core would never
       be drawn, checked or extracted.
     - blocks a requirement
     - The core is drawn as one mirror-symmetric cell and listed once drawn.
     - Not built yet: the drawn core and every leaf layout are on the pending
       list.
   * - R7
     - Small coupling capacitors leave the base resistors and the inner-line
       termination dominant, for a noise figure of 6.2 to 13 dB.
     - stretch row missed
     - The gain sits in the inward devices with large coupling capacitors.
       The base resistors became small for stability (see S2 below).
     - The noise bench, which prints the five largest groups of
       contributions for each direction.
   * - R8
     - The matching rows ran the full sweep 120 times and the model reran
       compress, 130 to 180 CPU minutes.
     - CI time
     - The matching rows use the short match bench at 10 GHz.
     - The time of each whole CI run, written in the closing note of each
       landing.
   * - R9
     - At fast_cold a DIR change forces up to 12 mA of choke current into
       the termination and lifts a collector line above 1.6 V.
     - blocks a requirement
     - The bias lines ramp with time constants of 3 to 10 ns both ways.
     - The switchover bench prints collector and VDD peaks at every corner
       (row ``switch_vc_peak``), and the bias bench the ramp times and the
       collector rise.

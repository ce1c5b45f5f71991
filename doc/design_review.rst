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
     - The ``model`` bench, which runs the bdcell, boost, bias, term and
       dcblock decks, fits the model from them and runs it beside the
       transistors (row ``model_s21``, every corner, extracted core). The
       planted fault ``small_boost_coupling`` changes only the boost and
       must fail the model's own gain (row ``model_gain``).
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
     - The core's configuration (kit DRC and LVS of the drawn core, and row
       ``core_drawn_match``), every bench of the amplifier on the extracted
       core, and the planted fault ``open_reverse_feed``, which must fail
       the core's LVS.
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

Review of the changed plan
--------------------------

The first whole-amplifier simulation changed the supply decoupling, the base
resistors and the coupling capacitors, and fixed how the match figures are
defined and how sign-off finds the core. A reviewer with only the
specification and the changed plan worked cases through it by hand and with
short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The kit allows at most 5625 um2 (75 um square) for one MIM. The
       decap asked for 160 and 200 um squares and each termination for an
       80 um square, and Magic's own rules do not flag it.
     - blocks a clean layout
     - Every large capacitor is an array of equal MIMs: the decap 5 and 8 of
       70 um, each termination 2 of 57 um, each bias line 3 of 74 um.
     - The kit's DRC of each drawn leaf and of the core, in their own
       configurations.
   * - S2
     - At a DIR change the old devices lose their current within about
       1.5 ns while the new line charges for 8 to 10 ns, so the chokes see
       nearly a step. With a 3 ns ramp the collector line rises 0.22 V at
       fast_cold, above the plan's 0.16 V.
     - large margin lost
     - The bias cell ramps with rise time constants of 3.8 to 5.7 ns and
       fall time constants of 5.8 to 8.8 ns. The collector rise is 0.13 V at
       fast_cold (bias bench). A make-before-break order would add margin
       and is left for the bias cell's next revision.
     - Rows ``bias_vc_rise`` (at most 0.16 V) and ``switch_vc_peak`` (at most
       1.6 V) at every corner.
   * - S3
     - The base resistors of 4 kohm per unit add noise: about 0.5 on the
       noise factor against 4 kohm per device.
     - stretch row missed by more
     - None. With 8 and 12 kohm per unit the lowest K fell to 0.83 and 0.63
       at fast_cold near 0.8 GHz (sparam bench on the SPICE prototype of
       the leaf cells with the bias cell's first cut), so the high-pass
       stays. The noise figure is 6.1 dB at typical and 6.6 dB at slow_hot
       (noise bench, schematic).
     - The noise bench and the rows ``nf_fwd``, ``nf_rev``.
   * - S4
     - Budget figures of the plan no longer matched the simulation: bias
       line 0.91 V at slow_cold, S21 of 20 dB at typical, and a DIR change
       that first removes 12 mA and then adds 8 mA on a line.
     - note
     - The datasheet gives the simulated figures.
     - The datasheet, from the benches named there.

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Forward less reverse S21 held only to a maximum lets a large negative
       difference pass: 14 dB forward and 16 dB reverse give -2 dB, under
       1.0 dB. Unwrapped phases of 179 and -179 degrees give 358 degrees.
     - blocks a requirement
     - ``s21_delta_db`` and ``s21_delta_deg`` are magnitudes, and the phase
       difference is wrapped into (-180, 180] first. The model error will be
       the larger magnitude of the two directions.
     - ``tests/test_meas_match.py`` (both orders, and 179 against -179
       degrees), and the rows ``match_gain`` and ``match_phase``.
   * - C2
     - Once the core is drawn, a deck that includes the hand-written core
       beside the extracted one defines ``core`` twice. ngspice keeps one and
       only warns, so leaf cells joined by ideal wires could be reported as
       extracted.
     - blocks a requirement
     - ``core`` is a listed cell of the sign-off configuration, so the tool
       supplies it and drops the copy that a deck includes. Decks include only
       the top level.
     - ``tests/test_netlists.py``: every subcircuit is defined once across
       the netlists, and decks include only the top level and the fixture.

Review of the first whole circuit
---------------------------------

The landed schematic design was read by one reviewer with the specification
and the plan, who simulated where a claim needed it. The repairs below were
made before any leaf was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - DIR drove the forward switch and clamp directly. With DIR low at
       0.285 V (slow_hot) the forward switch was barely on, and forward less
       reverse S21 was 1.94 dB. Between about 0.42 and 0.6 V both lines were
       clamped.
     - blocks a requirement
     - Two inverters in the bias cell drive all four switch and clamp gates
       with complementary rail-to-rail levels from one threshold. With DIR
       0.3 V inside its rail the difference is below 0.001 dB at tt,
       slow_hot and fast_cold (match bench, schematic, no mismatch), and
       at most 0.30 dB and 1.3 degrees over 30 samples at every corner on
       the extracted core (sign-off run of the amplifier).
     - Rows ``match_gain_dir_levels``, ``match_phase_dir_levels`` (30
       samples at every corner) and ``mirror_error_dir_levels``, which rerun
       the match and supply benches with ``dir_margin = 0.3``.
   * - D2
     - With a constant 2 mA reference each unit's gm follows 1/T, and S21
       fell 3.0 to 3.3 dB from -20 to 85 C.
     - blocks a requirement
     - The iref pin takes a current proportional to absolute temperature,
       2.0 mA at 27 C, and every bench draws it so. The change of S21 from
       -20 to 85 C is 0.53 dB at tt, 0.73 dB at slow_hot and 0.29 dB at
       fast_cold (tempco bench, schematic with wire loads), and at most
       0.65 dB (slow_cold) on the extracted core (sign-off run of the
       amplifier).
     - Row ``s21_tempco`` (at most 1.5 dB) at every corner, with the supply,
       headroom, mirror-error and collector-peak rows rerun on the new
       reference.
   * - D3
     - The MIM capacitors alone took 126,500 um2, 84% of a 0.15 mm2 core.
     - blocks a requirement
     - The supply decap and the bias-line decoupling are thin-oxide NMOS
       capacitors of the same charge (15 and 8 devices of 100/5 um), about
       a twelfth of the MIM area. The terminations and DC blocks stay MIM,
       since they carry the RF signal. The drawn core is 422 by 242 um,
       102,000 um2 (core configuration).
     - The goal on ``core.area_um2`` (at most 150,000 um2) in the core's
       configuration, and the sparam, switchover and bias rows on the
       extracted core.
   * - D4
     - The noise figure was referred to the run's temperature, not to a
       290 K source.
     - wrong figure
     - The reduction scales F - 1 by T/290, with T printed by the deck from
       the simulator's own temperature. At tt the figure is 6.18 dB (noise
       bench, schematic), against 6.06 dB before.
     - ``tests/test_meas_noise.py``: a known answer at 358 K, and a missing
       or implausible temperature, which must fail.
   * - D5
     - The outer- and inner-line B terminations carried 1.15 mA/um rms 5 dB
       past the compression drive at fast_cold.
     - device stress
     - Every termination is 8 um wide at the same 50 ohm.
     - The term schematic and its drawn layout (row ``term_drawn_match``).
   * - D6
     - The bdcell and boost benches stood resistor switches, 10 pF and an
       ideal 2 mA source in for the bias cell.
     - model fitted from stand-ins
     - Both benches feed their cell from the bias cell itself, with the
       bench's reference, supply and DIR sources.
     - Rows ``bdcell_vc_peak``, ``bdcell_gm_spread`` and ``boost_gm_spread``.
   * - D7
     - The datasheet and the failure notes gave figures that no run made.
     - wrong figure
     - Those figures were removed or now name their run.
     - The documents themselves.

Review of the drawn core
------------------------

The drawn core was read by one reviewer with the specification, the plan and
the project, who re-extracted it with wiring resistance and simulated where a
claim needed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The core returned vss on 4 um Metal2 rails to one pin beside the
       reference. Extracted with wiring resistance at tt, the gain cells'
       ground sat 37 to 41 mV above the reference's, every gain unit ran at
       0.26 mA and S21 was 5.6 dB against 16.8 dB with capacitance only.
     - blocks a requirement
     - vss and vdd on TopMetal1 strips in every leaf and TopMetal2 straps
       over the core, with vss pins on all four edges. The reference takes
       its ground from one strap that joins the band of gain cells under the
       boost and carries nothing else. The core's configuration extracts
       with wiring resistance.
     - Row ``core_rc_unit_current`` (every gain unit within 3% of iref/4,
       units bench) and the sparam rows ``core_rc_*`` at every corner in
       ``signoff/core.toml``, extracted with wiring resistance. S21 is now
       15.2 dB at tt and 13.2 dB at slow_hot there. The units run at -4.1%
       to +2.0% of iref/4, a spread that follows which vss pin the
       extraction makes its port (design failures), so the unit row stays on
       the pending list as a fault of the extraction.
   * - E2
     - Past compression the boost collector y reached 1.615 V at 6 dB past
       the 1 dB point at fast_cold, and 2.48 V at -0.4 dBm, with no row.
     - device stress
     - An overdrive bench steps the drive past compression in both
       directions and prints the highest input with every collector at or
       below 1.6 V.
     - Row ``overdrive_margin`` (at least 6 dB above the input 1 dB point)
       at every corner, 6.16 dB at fast_cold (sign-off run of the
       amplifier), and the absolute maximum input in the datasheet.
   * - E3
     - The extracted wiring added 30 to 50 fF on every tap, x, y and the
       boost base nodes, and S21 fell from 20.6 dB (schematic) to 16.8 dB
       (extracted) at tt.
     - gain lost
     - Each tap's padding capacitor gives back the tap's extracted wiring
       capacitance: CPI 16 fF and CPO 46 fF in place of 100 fF. The cut of
       the inner taps needs the line feeds (L1 below) to hold the overdrive
       row. The boost's base wiring is shorter (47 to 35 fF a node).
     - ``make compare`` (schematic against capacitance extraction). Not
       met: the schematic's padding is cut too and it carries no wire loads,
       so at tt it gives 22.7 dB against 16.3 dB on the extraction.
       With capacitance only the core lost 0.6 dB to the wider straps and
       the boost's trunks (E6). The item stays on the pending list with its
       three attempts.
   * - E4
     - Magic joins a device's bases at its base resistor's terminal, so the
       bias branch (a one-cut stack and the resistor's head, 17 to 47 ohm)
       stood in series with the bases, and S21 with wiring resistance was
       12.4 dB at tt.
     - gain lost
     - Every base resistor hangs from its coupling capacitor's tap through
       via arrays, and is drawn 2 um wide at the same value, so its head has
       six contacts.
     - ``make risers``: each coupling capacitor is 3.3 ohm (gain cells) and
       4.2 ohm (boost) from its bases, against 5 ohm. The sparam rows
       ``core_rc_*`` at every corner, with the ripple at most 1.3 dB.
   * - E5
     - Single-cut stacks put 7 to 11 ohm behind each capacitor plate and 3.5
       to 5.6 ohm between each emitter and its ballast.
     - gain lost
     - Every plate stack is an array. Every emitter lands on its ballast
       through 20 or 22 Via1 cuts, the reference's exactly as the gain
       cells'.
     - ``make risers``: the plates are 0.3 to 0.8 ohm from their line pins.
       The emitters read 2.99 ohm (gain cells and reference) and 2.87 ohm
       (boost), over the 1.5 ohm budget, because about 2.3 ohm lies inside
       the kit's cells (design failures); that item is on the pending list.
       S21 with wiring resistance is within 1.0 to 1.2 dB of the capacitance
       extraction at every corner, over the 1 dB budget by up to 0.2 dB, and
       that item is on the pending list too.
   * - E6
     - The inward collector strap and the core's inner-tap drops, 3 um of
       Metal3, carry 9.6 mA at 0.8 mA a unit, 3.2 mA/um against 2 mA/um.
     - device stress
     - The inner strap, the inner pin and its hole and the core's inner
       drops are 5 um of Metal3 (1.9 mA/um). The boost's x and y pins and
       the core's x and y drops are 6.8 um of Metal3 and its trunks Metal3
       and Metal4 in parallel (12.8 mA, 1.9 mA/um).
     - The current stated beside each strap in the layout scripts.

Review of the line feeds
------------------------

Cutting the inner taps' padding took the overdrive margin to 4.2 dB at
fast_cold, so the plan gained a feed resistor of 10 ohm between each line
and its choke, in the term cell, on a new pin of the core. One reviewer
with only the specification and the changed plan worked cases through it by
hand and with short decks of the kit's models. Headroom at slow_hot and
slow_cold, stability at 10 GHz, noise, the feed's tolerance and the mirror
shift (0.9% less unit current from the lower collector voltage) passed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A 20 by 0.5 um feed has 58 contacts a head, 17.4 mA at the kit's
       0.3 mA a contact, against 19.2 mA on an inner line at 0.8 mA a unit.
     - device stress
     - The feed is 40 by 1.25 um (9.9 ohm), 116 contacts a head (34.8 mA),
       with about 290 and 700 Via1 cuts on its heads.
     - The term schematic and its drawn layout (``signoff/term.toml``), and
       the current stated beside the feed in ``layout/term.tcl``.
   * - L2
     - With the gain step, y carries about 25 units at code 15, so a code
       change from 15 to 0 steps y's DC level by about 0.1 V through its
       feed, which reaches the outward bases of stage B through their
       coupling capacitors.
     - large margin lost
     - Not built yet. With the feeds the plan's figure of under 10 mV at a
       code change becomes about 0.1 V, so the codestep bench must show the
       settling and the outer line's peak, and the outward bases' time
       constant is to be held under about 10 ns when the gain step is
       built.
     - Not built yet: the codestep rows.

Review of the gain-step plan
----------------------------

The plan's new sections (power and ground, the gain step and the control
logic) were read by one reviewer with the specification, the plan and the
project, by hand arithmetic on the kit's model card, the process
specification and the standard-cell Liberty files. Only G3 belongs to the
ground grid. The gain step and its logic are not built yet, so G1, G2, G4
and G5 have no test yet and stay on the pending list with the parts they
guard.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each on unit's Cbc loads y, so 13 base units and 19 switched units
       give 3.6 dB of range, not 7.5 dB.
     - blocks a requirement
     - The base group and the code table are sized from the boost bench
       with y loaded by its line.
     - Not built yet: the gainstep rows.
   * - G2
     - Switching bias lines at a code change collapses vbf for about 60 ns
       and kicks inner line B up to about 1.7 V.
     - blocks a requirement
     - No bias line moves at a code change: segments steer between signal
       and dump units through NMOS switches in the ballast returns.
     - Not built yet: the codestep rows.
   * - G3
     - The bdcell returned two rows of ballasts on a Metal1 bus that
       reached its rail only at its ends: 6.3 to 10 mV above the rail at tt
       and 2.4 to 2.8 mA/um at fast_hot.
     - blocks a requirement
     - Every ballast returns through a via'd rail at every unit, down a
       Metal3 plane and via stacks to the cell's TopMetal1 strip. The
       reference is a row of four gain units between two dummies, drawn
       with the gain cells' unit, ballast and ground landing.
     - Row ``core_rc_unit_current`` on the resistance-and-capacitance
       extraction at every corner.
   * - G4
     - The code-change row had no bench, and a 600 ns code-change deck on
       the extraction would cost about 140 CPU minutes.
     - CI time
     - A codestep deck of about 200 ns a direction, timed at one corner
       before it joins CI.
     - Not built yet: the codestep bench.
   * - G5
     - With sdo launched on the rising edge, more than about 0.1 ns of
       sclk skew between elements shifts every code downstream.
     - blocks a requirement
     - sdo is launched on the falling edge of sclk.
     - Not built yet: the two-element chain bench of ctrl.

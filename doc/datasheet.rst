CAUDA datasheet
===============

CAUDA amplifies 7 to 13 GHz in either direction between its ports rfa and
rfb, with the direction chosen by the static pin DIR. This page gives its
simulated performance and the design values behind it. Every figure names
the bench, the corner and the netlist that produced it. Unless a figure says
otherwise, it comes from the core extracted from its drawn layout (wiring
capacitance, no wiring resistance), with the lumped line inductors and
chokes outside it.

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
     - reference (0.87 V at tt, bias bench)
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

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Range
   * - rfa, rfb
     - RF, 50 ohm, DC-blocked on chip
     - 7 to 13 GHz
   * - dir
     - CMOS input, static, buffered in the bias cell
     - 0 forward, 1 reverse, up to 0.3 V inside either rail
   * - iref
     - reference current into the pin, proportional to absolute temperature
     - 2.0 mA at 27 C (1.69 mA at -20 C, 2.38 mA at 85 C)
   * - vdd
     - supply
     - 1.14 to 1.26 V
   * - vss
     - ground
     -

The iref pin expects the current of a constant-gm bias generator, which
rises with absolute temperature. Each unit's gm then holds over temperature,
and S21 at 10 GHz changes by at most 0.37 dB from -20 to 85 C (tempco bench,
slow_cold, capacitance extraction). The benches draw it from a PMOS mirror on VDD.

Performance over corners
------------------------

The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.14 V, -20 C),
slow_hot (ss, wcs, 1.14 V, 85 C) and fast_cold (ff, bcs, 1.26 V, -20 C). The
figures below are from ``signoff run signoff/cauda.toml`` on the core
extracted with wiring capacitance. Rows with mismatch give the worst of 30 samples at each corner. Where
the two directions differ, the table gives the worse one.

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
     - 16.4 dB
     - 14.2 dB
     - slow_hot
     - at least 9 dB
   * - Transient gain at 10 GHz, -40 dBm
     - function
     - 16.4 dB
     - 14.2 dB
     - slow_hot
     - at least 9 dB
   * - Gain ripple, 7 to 13 GHz
     - sparam
     - 0.37 dB
     - 0.59 dB
     - slow_cold
     - at most 3 dB
   * - Highest S11, 8 to 12 GHz
     - sparam
     - -14.2 dB
     - -13.2 dB
     - slow_hot
     - at most -7 dB
   * - Highest S22, 8 to 12 GHz
     - sparam
     - -16.6 dB
     - -15.3 dB
     - slow_hot
     - at most -7 dB
   * - S12 at 10 GHz
     - sparam
     - -75.7 dB
     - -71.6 dB
     - slow_hot
     - at most -30 dB
   * - Lowest Rollett K, 0.1 to 40 GHz
     - sparam
     - 3.31
     - 2.67
     - slow_cold
     - above 1
   * - Forward less reverse S21, magnitude, 30 samples
     - match
     - 0.25 dB
     - 0.25 dB
     - slow_cold
     - at most 1.0 dB
   * - Forward less reverse S21, phase, 30 samples
     - match
     - 1.53 deg
     - 1.53 deg
     - tt
     - at most 10 deg
   * - The same with DIR 0.3 V inside its rail, magnitude
     - match
     - 0.25 dB
     - 0.25 dB
     - slow_cold
     - at most 1.0 dB
   * - S21 change from -20 to 85 C
     - tempco
     - 0.22 dB
     - 0.37 dB
     - slow_cold
     - at most 1.5 dB
   * - Output 1 dB compression at 10 GHz
     - compress
     - -2.3 dBm
     - -4.8 dBm
     - slow_cold
     - at least -15 dBm
   * - Highest collector voltage up to the 1 dB drive
     - compress
     - 1.41 V
     - 1.44 V
     - fast_cold
     - below 1.6 V
   * - Supply current, iref included
     - supply
     - 29.3 mA
     -
     - tt only
     - at most 64 mA
   * - Noise figure at 10 GHz, 290 K source (stretch)
     - noise
     - 6.60 dB
     - 7.62 dB
     - slow_hot
     - at most 6 dB
   * - Settling after a DIR change (stretch)
     - switchover
     - 17 ns
     - 19 ns
     - slow_cold
     - at most 100 ns
   * - Highest collector voltage across both DIR edges
     - switchover
     - 1.32 V
     - 1.40 V
     - fast_cold
     - at most 1.6 V
   * - Model S21 at 10 GHz less transistor S21
     - model
     - 0.24 dB
     - 0.34 dB
     - slow_hot
     - at most 0.5 dB
   * - Highest safe input less the input 1 dB point
     - overdrive
     - 7.26 dB
     - 6.37 dB
     - fast_cold
     - at least 6 dB
   * - Worst gain unit against iref/4
     - units
     - 0.59%
     - 0.89%
     - slow_hot
     - at most 3%

Every row of the sign-off configuration, the block rows included, is in
the table below, written by ``make rows`` from the same run.

.. include:: rows.inc

The noise figure misses its stretch row at every corner but fast_cold. At
slow_hot the largest added noise comes from the boost base resistor RBF,
the inward base resistors RBI of both stage A cells and the termination of
outer line A (noise bench, post.log, five largest devices).

.. image:: sparam_tt.png

.. image:: compress_tt.png

Both plots are written by ``make sim`` (``meas/plot.py``) from the sparam
and compress benches at tt on the core extracted with wiring capacitance.

.. image:: sparam_corners.png

.. image:: noise_corners.png

.. image:: switchover_tt.png

These three plots are written by ``make plots`` from runs without mismatch
on the previous core extracted with wiring capacitance, of the sparam and noise benches at the four corners
and of the switchover bench at tt. They were made on the previous drawn
core, before its ground grid, and were not rerun on this one, whose S21 at
10 GHz lies 0.4 dB lower at tt (sparam bench, capacitance extraction). The switchover plot gives the
level of each direction's output tone in 2 ns windows, so every edge is
smeared over one window.

The same sparam runs are copied by ``make touchstone`` to
``build/touchstone/cauda_CORNER_DIRECTION.s2p``. Port 1 is rfa in the
forward files and rfb in the reverse files, so S21 is the gain in both.

Behavioural model
-----------------

``model/cauda.va`` is a Verilog-A model of the whole amplifier for OpenVAF,
with the pins of ``cauda``. ``make model`` compiles it to
``build/model/cauda.osdi``. You instantiate it as an OSDI device with the
fitted card, for example ``NMODEL rfa rfb dir iref vdd vss cauda_fit``. It is
continuous-time only and holds these equations:

- Each distributed cell and the boost is a two-port Y-matrix at 10 GHz in
  each of its two bias states, written as a conductance and a capacitance
  per entry. The direction select blends the two states.
- The transfer terms pass through a current-limited law,
  i = Y21 vsat tanh(v/vsat), with vsat fitted for each device.
- The DC blocks are a series R and C with a shunt capacitance on each side.
  Each termination is R in series with C.
- The lines and chokes are the lumped inductors of ``src/ind.spice``, and
  each line node carries the wiring capacitance of the drawn core.
- The direction select is s = (1 - tanh((V(dir) - V(vdd)/2)/20 mV))/2.
- The supply current is the unit current times 12, 7 and 16 units, drawn
  from the line nodes through the chokes, plus the bias cell's own current.
  The iref pin is a resistor.

The ``model`` bench of ``signoff/cauda.toml`` fits the model at each corner
and then runs it beside the transistor amplifier in one 10 GHz .sp
(``benches/model.sp``). It is never fitted to the whole amplifier.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Taken from
   * - Y-matrix of the cell in each state, vsat of the inward and outward
       devices
     - bdcell deck: both taps held at AC ground and driven in turn, the
       transfer again with the reference 5% lower, and a drive test at
       twice the swing where the device current reaches its bias
   * - Y-matrix of the boost in each state, its vsat
     - boost deck, in the same way
   * - bias-line voltages, unit current, iref pin voltage, the bias cell's
       own supply current
     - bias deck, with all 54 units on the bias lines
   * - termination R and C
     - term deck, impedance at 10 GHz
   * - DC block R, C and shunt capacitance
     - dcblock deck, Y-matrix at 10 GHz
   * - wiring capacitance on each line node
     - the extracted core less the extracted leaves on that node

The block decks bias their cell from a bias cell that only that block
loads, which leaves the bias lines a few millivolts above the core's. The
fit therefore moves each transfer term to the core's bias-line voltage,
interpolating between the two reference levels.

The agreement table below and the compression sweep after it were made on
the previous drawn core, before its ground grid, and were not rerun on this
one. On this core the model's error is 0.24 dB at tt and 0.34 dB at
slow_hot (model bench, ``signoff run signoff/cauda.toml``).

.. include:: model_figures.inc

The model's compression is reported by ``make sweep``, which fits the model
at tt and runs it from 7 to 13 GHz and -40 to +5 dBm of available power in
both directions. Failed points are listed under the table.

.. include:: model_sweep.inc

.. image:: model_sweep.png

The model's output P1dB at 10 GHz is -3.3 dBm (``make sweep``, model fitted
by the model bench at tt on the previous core extracted with wiring
capacitance), about 1.3 dB earlier than
the transistors, which reach -2.0 dBm (compress bench, tt, previous core, capacitance extraction). Its law limits the
current of each device and leaves out the collector swing.

Schematic and extracted core
----------------------------

Drawing the core costs gain through the wiring capacitance on the taps, the
base nodes and the bias lines, and more through the wiring resistance of the
base and emitter paths. At tt S21 at 10 GHz is 20.7 dB on the schematic
netlist (the hand-written core over the leaf schematics, which carry no
estimated wire loads), 16.4 dB on the core extracted with wiring capacitance
and 12.4 dB with wiring resistance too (sparam bench, tt, no mismatch, each
netlist). The padding capacitors have not yet been cut to give the
capacitance back, and the resistive loss is described under design failures.
``make compare`` tabulates the schematic against the capacitance extraction
at every corner; it was not rerun on this core. Without mismatch the forward
and reverse S21 at 10 GHz of the core extracted with wiring resistance
differ by at most 0.03 dB
(row ``core_drawn_match`` of the core's own configuration), which is the
asymmetry of the drawn layout alone.

Ground grid and wiring resistance
---------------------------------

Every unit is a mirror of the reference, and with the 44 ohm ballast 1 mV of
ground offset moves a unit's current by about 2%. Every leaf therefore lands
its vss on a TopMetal1 strip, the gain cells each ballast through its own
cuts into a via'd rail, and TopMetal2 straps at most 26 um wide join the
strips to vss pins on all four edges. The reference is a row of four gain
units between two dummies, drawn with the gain cells' unit, ballast and
ground landing, and its ground is one 20 um strap to the gain cells' strap
under the boost that carries nothing else. The base resistor of the
reference (RBR, 1.76 kohm) is 1.76 times the gain devices' base resistance
per unit, and RBL (19 kohm from iref to vss) bleeds part of iref. Together
they balance the base current that the reference gives up against the
self-heating of the gain units, which sit at a Vce about 0.3 V above the
reference's.

The core's own configuration extracts it with wiring resistance. The table
gives the figures of both extractions at every corner, without mismatch:
the capacitance-only ones from ``signoff run signoff/cauda.toml`` and the
resistance ones from ``signoff run signoff/core.toml`` (sparam and units
benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extraction
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21 at 10 GHz, forward (dB)
     - C
     - 16.38
     - 14.54
     - 14.17
     - 18.33
   * - S21 at 10 GHz, forward (dB)
     - RC
     - 12.38
     - 10.44
     - 9.86
     - 14.55
   * - S12 at 10 GHz, forward (dB)
     - C
     - -75.7
     - -71.9
     - -71.6
     - -78.4
   * - S12 at 10 GHz, forward (dB)
     - RC
     - -58.6
     - -58.3
     - -58.2
     - -58.8
   * - Gain units against iref/4, lowest and highest (%)
     - C
     - +0.5 / +0.6
     - -0.6 / -0.6
     - +0.7 / +0.9
     - +0.1 / +0.2
   * - Gain units against iref/4, lowest and highest (%)
     - RC
     - -2.4 / +1.6
     - -3.4 / +0.1
     - -3.5 / -0.2
     - -2.2 / +2.4

The reverse figures agree with the forward ones within 0.03 dB. With wiring
resistance the worst unit misses the 3% row at slow_cold and slow_hot, and
the ripple misses 3 dB at both slow corners (3.13 dB forward, 3.17 dB
reverse at slow_hot). Both stay on the pending list. Each inductor node's
riser is at most 0.40 ohm from its pin to the devices it feeds (``make
risers``).

Absolute maximum input
----------------------

Past compression the inner-line collectors swing furthest: ib1 first at tt
and the slow corners in the forward direction (ia1 in reverse), and ib2 and y
at fast_cold (ia2 and x). The highest available input at
10 GHz that keeps every HBT collector at or below 1.6 V (npn13G2 BVceo,
typical, SG13G2 Process Specification) is the absolute maximum input. The
overdrive bench gives it at each corner from ``signoff run
signoff/cauda.toml`` (capacitance extraction), with its margin over the
input 1 dB compression point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Absolute maximum input (dBm)
     - Margin over the input 1 dB point (dB)
   * - tt
     - -10.5
     - 7.26
   * - slow_cold
     - -6.4
     - 12.0
   * - slow_hot
     - -7.4
     - 7.96
   * - fast_cold
     - -13.7
     - 6.37

The margin is smallest at fast_cold, where it holds the 6 dB of the
overdrive row by 0.37 dB. Note that the minimum BVceo is 1.4 V, so the
margin to the device's own limit is smaller at the worst process.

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
     - Gm at 10 GHz (tt, previous leaves, capacitance extraction)
   * - inward
     - 12
     - 6 mA
     - 250 fF
     - 333 ohm
     - 66.7 mS (bdcell bench)
   * - outward
     - 7
     - 3.5 mA
     - 80 fF
     - 571 ohm
     - 32.1 mS (bdcell bench)
   * - boost, each way
     - 16
     - 8 mA
     - 100 fF
     - 250 ohm
     - 52.5 mS (boost bench)
   * - reference
     - 4
     - 2 mA
     -
     - 1 kohm
     -

The small base resistors put a high-pass in front of every device. It keeps
the low-frequency loop through the supply below unity, at the cost of noise
figure.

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
     - 50 ohm rppd (8 um wide) in series with 2 x 4.9 pF
   * - DC block at each port
     - 1.8 pF
   * - supply decoupling
     - 38 pF of thin-oxide NMOS capacitors, beside 57 pF in series with
       3.3 ohm

The inductor model has a series resistance of 0.3 ohm per nH and a parallel
resistance set for a Q of exactly 10 at 10 GHz (ind bench: Q of 13.6, 10.0
and 7.8 at 7, 10 and 13 GHz). The damped branch of the decoupling holds the
resonance of the 1 nH bond wire with the on-chip capacitance: the supply
node peaks at 9.8 to 10.0 ohm near 0.54 GHz over the four corners (decap
bench on the drawn decap, row ``decap_drawn_peak``).

Bias
----

.. list-table::
   :header-rows: 1

   * - Figure (bias bench, leaves extracted with wiring capacitance)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - iref (mA)
     - 2.01
     - 1.63
     - 2.35
     - 1.72
   * - unit current (mA)
     - 0.506
     - 0.404
     - 0.594
     - 0.429
   * - mirror error (%)
     - +0.6
     - -0.6
     - +0.8
     - +0.1
   * - on line (V)
     - 0.869
     - 0.907
     - 0.853
     - 0.886
   * - iref headroom to VDD (V)
     - 0.33
     - 0.23
     - 0.28
     - 0.37
   * - line rise, 10 to 90% (ns)
     - 8.4
     - 9.6
     - 8.6
     - 9.7
   * - line fall, 90 to 10% (ns)
     - 11.1
     - 10.4
     - 12.3
     - 10.5
   * - collector rise at a DIR change (V)
     - 0.113
     - 0.094
     - 0.117
     - 0.107

Two inverters buffer DIR, so the four switch and clamp gates swing rail to
rail from one threshold. The PMOS line switches are 108/0.13 um in 12
fingers. An always-on PMOS of 8 um sits in the reference's own base path, so
the reference sees the same switch drop as the gain devices. The NMOS clamps
pull the off line to ground through 244 ohm, and each line has 24.8 pF of
thin-oxide NMOS decoupling.

Layout
------

.. image:: core_layout.png

The core is one Magic cell of 444 by 251 um (111,400 um2 in the LVS of
``signoff/core.toml``), drawn by ``layout/core.tcl`` from the leaf layouts
and mirror-symmetric about the boost. Its lower band holds the bias cell on
the axis and the inner-line terminations, the middle band the DC blocks, the
four distributed cells and the boost, and the upper band the decap on the
axis and the outer-line terminations. The bias lines run on Metal4 strips
through the middle band, and the boost crosses them over so that each line
is the mirror image of the other. Every inductor node is a TopMetal2 pin:
the outer-line taps (oa0 to oa3, ob3 to ob0) on the top edge and the
inner-line taps with x and y on the bottom edge. The taps of the second
cells and of the DC blocks run on TopMetal1 to columns over the decap's and
the bias cell's ends, so that no riser crosses a termination MIM. rfa and
rfb are Metal3 pins on the side edges and iref and dir on the bottom edge
beside the axis. vss has TopMetal2 pins on all four edges and vdd on the top
and bottom edges. The level above must join the pins of each supply.

Every leaf and the core pass the kit's DRC and the LVS of signoff in their own
configurations (``signoff/LEAF.toml`` and ``signoff/core.toml``). The
picture is written by ``make picture``.

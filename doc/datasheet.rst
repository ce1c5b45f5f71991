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
rises with absolute temperature. Each unit's gm then holds over temperature.
The benches draw it from a PMOS mirror on VDD. With that mirror, S21 at
10 GHz changes by 0.38 dB from -20 to 85 C (tempco bench, slow_cold,
capacitance extraction). The mirror delivers less than the pin's current
when cold (1.63 mA at slow_cold in the bias table, against 1.69 mA), and a
source that gives exactly the pin's current sees a larger change, within
the 1.5 dB of row ``s21_tempco`` (tempco bench run once outside CI, core
extracted with wiring resistance).

Performance over corners
------------------------

The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.14 V, -20 C),
slow_hot (ss, wcs, 1.14 V, 85 C) and fast_cold (ff, bcs, 1.26 V, -20 C). The
table below is written by ``make rows`` from ``signoff run
signoff/cauda.toml`` on the core extracted with wiring capacitance, and gives
every row of that configuration, the block rows included, at tt and at its
worst corner. Rows with mismatch give the worst of 30 samples. Where the two
directions differ, the row gives the worse one.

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
on the core extracted with wiring capacitance, of the sparam and noise
benches at the four corners and of the switchover bench at tt. The
switchover plot gives the level of each direction's output tone in 2 ns
windows, so every edge is smeared over one window.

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

The agreement table below is written by ``make model-table``, which runs
the model bench at the four corners on the core extracted with wiring
capacitance, and gives the same errors as the sign-off run.

.. include:: model_figures.inc

The model's compression is reported by ``make sweep``, which fits the model
at tt and runs it from 7 to 13 GHz and -40 to +5 dBm of available power in
both directions. Failed points are listed under the table.

.. include:: model_sweep.inc

.. image:: model_sweep.png

The model's output P1dB at 10 GHz is -3.6 dBm (``make sweep``, model fitted
by the model bench at tt on the core extracted with wiring capacitance),
about 1.6 dB earlier than the transistors, which reach -2.0 dBm (compress
bench, tt, capacitance extraction). Its law limits the current of each
device and leaves out the collector swing.

Schematic and extracted core
----------------------------

Drawing the core costs gain through the wiring capacitance on the taps, x,
y and the base nodes, and through the wiring resistance of the ground grid
and the emitter landings. Each tap's padding capacitor is cut by the
wiring that the drawn core puts on it, so the lines keep their impedance on
the extraction. The schematic carries the cut padding and no wire loads, so
its taps are lighter than the drawn ones, and it overstates the gain: at tt
S21 at 10 GHz is 22.7 dB on the schematic (the hand-written core over the
leaf schematics) and 16.3 dB on the core extracted with wiring capacitance
(``make compare``). x and y carry 80 fF of wiring each in the boost, for
its 12.8 mA trunks, and the base nodes 17 to 35 fF, and they have no
padding to give back. The gap is on the pending list.

``make compare`` runs the sparam, compress, supply, tempco, noise and
switchover benches at every corner without mismatch on both netlists, and
writes the table below.

.. include:: layout_figures.inc

Ground grid and wiring resistance
---------------------------------

Every unit is a mirror of the reference, and with the 44 ohm ballast 1 mV of
ground offset moves a unit's current by about 2%. Every leaf therefore lands
its vss on a TopMetal1 strip, the gain cells each ballast through its own
cuts into a via'd rail, and TopMetal2 straps at most 26 um wide join the
strips to vss pins on all four edges. The reference is a row of four gain
units between two dummies, drawn with the gain cells' unit, ballast and
ground landing, and its ground is one 18.65 um strap to the gain cells' strap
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
     - 16.28
     - 14.78
     - 14.39
     - 17.86
   * - S21 at 10 GHz, forward (dB)
     - RC
     - 15.22
     - 13.72
     - 13.19
     - 16.88
   * - S12 at 10 GHz, forward (dB)
     - C
     - -72.8
     - -68.7
     - -68.3
     - -77.8
   * - S12 at 10 GHz, forward (dB)
     - RC
     - -59.0
     - -59.2
     - -59.1
     - -58.5
   * - Gain units against iref/4, lowest and highest (%)
     - C
     - -0.3 / +0.1
     - -1.3 / -1.0
     - -0.2 / +0.1
     - -0.7 / -0.3
   * - Gain units against iref/4, lowest and highest (%)
     - RC
     - -3.2 / +1.5
     - -3.9 / +0.1
     - -4.1 / -0.2
     - -3.0 / +2.2

The reverse figures agree with the forward ones within 0.07 dB. With wiring
resistance S21 lies 0.98 to 1.20 dB below the capacitance-only figure,
over the 1 dB budget at three corners. Of that, about 0.6 dB is the
resistance of the vss grid and about 0.4 dB the emitter landings (sparam
bench at tt on copies of an earlier extraction, before the boost was
redrawn, with one group of wiring resistors shorted at a time). The unit currents on the resistance extraction depend
on which vss pin the extraction makes its port, since the bench grounds
that pin alone while the level above joins them all: labelling the same
pins in the other order mirrors the pattern. Both items are on the pending
list.

The signal path is held to the budgets below, read by ``make risers`` from
the extraction with wiring resistance of each leaf and of the core. Rows
over their budget are on the pending list.

.. list-table::
   :header-rows: 1

   * - Path
     - Budget
     - Extracted
   * - capacitor plate to its line pin (CCI, CCO, CPI, CPO, CCF, CCR)
     - 1.5 ohm
     - 0.31 to 0.46 ohm (gain cells), 0.76 ohm (boost)
   * - coupling capacitor to the bases (gain cells, boost)
     - 5 ohm
     - 3.3, 4.2 ohm
   * - emitter to its ballast (gain cells and reference, boost)
     - 1.5 ohm
     - 2.99, 2.87 ohm, of which about 2.3 ohm lies inside the kit's cells
   * - inductor-node riser, pin to the devices it feeds
     - 0.5 ohm
     - 0.86 to 1.39 ohm, with each leaf's own plate stack and bus
   * - choke-pin riser, pin to the feed resistor
     - 0.5 ohm
     - 1.19 ohm, in series with the 9.9 ohm feed

Absolute maximum input
----------------------

Past compression the boost's collector swings furthest: y first in the
forward direction and x in reverse, at every corner. The highest available
input at 10 GHz that keeps every HBT collector at or below 1.6 V (npn13G2
BVceo, typical, SG13G2 Process Specification) is the absolute maximum input.
The overdrive bench gives it at each corner from ``signoff run
signoff/cauda.toml`` (capacitance extraction), with its margin over the
input 1 dB compression point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Absolute maximum input (dBm)
     - Margin over the input 1 dB point (dB)
   * - tt
     - -9.5
     - 7.85
   * - slow_cold
     - -5.3
     - 12.9
   * - slow_hot
     - -5.2
     - 10.1
   * - fast_cold
     - -13.2
     - 6.16

Of these four corners the margin is smallest at fast_cold, where it holds
the 6 dB of the overdrive row by 0.16 dB. With fast transistors at 85 C it
is smaller: 6.02 dB at 1.14 V, and 3.26 dB at 1.26 V, which fails the 6 dB
of the overdrive row (overdrive bench run once outside CI at each supply,
capacitance extraction). The table rates the sign-off corners only, and a
fast part at 85 C reaches 1.6 V at a lower input than the slow_hot row
(-10.2 dBm at 1.14 V and -12.9 dBm at 1.26 V, see Corner crossings). The
margin rests on the feed resistors, which hold each line below VDD by its
collector current times 9.9 ohm. Note that the minimum BVceo is 1.4 V, so
the margin to the device's own limit is smaller at the worst process.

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
     - Gm at 10 GHz (tt, leaves extracted with wiring capacitance)
   * - inward
     - 12
     - 6 mA
     - 250 fF
     - 333 ohm
     - 64.7 mS (bdcell bench)
   * - outward
     - 7
     - 3.5 mA
     - 80 fF
     - 571 ohm
     - 30.2 mS (bdcell bench)
   * - boost, each way
     - 16
     - 8 mA
     - 100 fF
     - 250 ohm
     - 54.8 mS (boost bench)
   * - reference
     - 4
     - 2 mA
     -
     - 1 kohm
     -

The small base resistors put a high-pass in front of every device. It keeps
the low-frequency loop through the supply below unity, at the cost of noise
figure. Every base resistor is drawn 2 um wide and hangs from its coupling
capacitor's tap, because the extraction joins a device's bases at the
resistor's end.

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
   * - tap padding, each cell
     - 16 fF on the inner line, 46 fF on the outer line, each 100 fF less
       the tap's drawn wiring
   * - termination
     - 50 ohm rppd (8 um wide) in series with 2 x 4.9 pF
   * - line feed, in each termination cell between the line and its choke
     - 9.9 ohm rppd, 40 um wide
   * - DC block at each port
     - 1.8 pF
   * - supply decoupling
     - 38 pF of thin-oxide NMOS capacitors, beside 57 pF in series with
       3.3 ohm

The feed holds each line below VDD by its collector current: at tt by
about 120 mV on the inner line that carries a stage's inward devices, 80 mV
on the one that carries the boost and 70 mV on the outer line that carries
the outward devices. It keeps the swing at x and y clear of 1.6 V with the
padding cut, and it damps the chokes, so that the lowest Rollett K is 8.5
(sparam bench, slow_cold, capacitance extraction).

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
     - 0.502
     - 0.402
     - 0.589
     - 0.427
   * - mirror error (%)
     - -0.1
     - -1.2
     - -0.0
     - -0.5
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
     - 12.2
     - 10.5
   * - collector kick at a DIR change, over the higher settled level (V)
     - 0.145
     - 0.122
     - 0.150
     - 0.132

The collector lines now settle at levels that follow their currents through
the feed resistors, so the bench takes the kick at a DIR change over the
higher of the line's levels before and after the edge.

Two inverters buffer DIR, so the four switch and clamp gates swing rail to
rail from one threshold. The PMOS line switches are 108/0.13 um in 12
fingers. An always-on PMOS of 8 um sits in the reference's own base path, so
the reference sees the same switch drop as the gain devices. The NMOS clamps
pull the off line to ground through 244 ohm, and each line has 24.8 pF of
thin-oxide NMOS decoupling.

Layout
------

.. image:: core_layout.png

The core is one Magic cell of 452 by 251 um (113,400 um2 in the LVS of
``signoff/core.toml``), drawn by ``layout/core.tcl`` from the leaf layouts
and mirror-symmetric about the boost. Its lower band holds the bias cell on
the axis and the inner-line terminations, the middle band the DC blocks, the
four distributed cells and the boost, and the upper band the decap on the
axis and the outer-line terminations. The bias lines run on Metal4 strips
through the middle band, and the boost crosses them over so that each line
is the mirror image of the other. Every inductor node is a TopMetal2 pin:
the outer-line taps (oa0 to oa3, ob3 to ob0) on the top edge and the
inner-line taps with x and y on the bottom edge. The choke pins koa and kob
are on the top edge and kia and kib on the bottom edge, each beside its
termination. The taps of the second cells and of the DC blocks run on
TopMetal1 to columns 11 and 22 um beside the second cells' risers, so that
no riser crosses a termination MIM. TopMetal2 lines that run side by side
for over 50 um keep 5 um apart, the kit's space beside a line wider than
5 um. The inner taps drop to their risers on
5 um of Metal3 and x and y on 6.8 um, for 9.6 and 12.8 mA at 0.8 mA a unit.
rfa and rfb are Metal3 pins on the side edges and iref and dir on the bottom
edge beside the axis. vss has TopMetal2 pins on all four edges, on both
halves of the top and bottom edges, and vdd on the top and bottom edges. The
level above must join the pins of each supply.

Every leaf and the core pass the kit's DRC and the LVS of signoff in their own
configurations (``signoff/LEAF.toml`` and ``signoff/core.toml``). The kit's
deck passes some spaces beside wide lines and some N+ Activ far from a
substrate tie without reporting them, so the wide-line spaces of Metal1 to
Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) and the 20 um
latch-up distance to a tie (LU.b) were also measured on every leaf and the
core as the rules are worded, by a KLayout run outside the project's
checks, with no violation. In the bias cell a substrate tie runs between
the line capacitor pairs and beside the inner ones for LU.b. The picture is
written by ``make picture``.

Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures come from the
run named in the entry.

Low-frequency oscillation through the supply
--------------------------------------------

Seen
   The first whole amplifier, with 28 dB of gain at 10 GHz, had Rollett K
   below 1 and |S11| above 0 dB between 0.4 and 2.5 GHz (S-parameter deck at
   typical on the first hand-written SPICE prototype of the leaf cells, with
   ideal bias sources and a bond wire of 1 nH on VDD). With an ideal supply
   in the same deck K stayed above 200 over the whole sweep.

Cause
   The bond wire and about 15 pF of on-chip decoupling resonate near 1.3 GHz,
   where VDD becomes a node of about 20 ohm. The four chokes all return to it,
   so the output line drives the input line through the supply. Below the
   band the chokes have little reactance, and the amplifier still had nearly
   its full gain there.

Fix
   The decap cell damps the resonance with a second capacitor in series
   with a resistor beside a plain one (now 57 pF and 3.3 ohm beside 38 pF,
   as the decap schematic gives them). Every base resistor is 4 kohm divided
   by its unit count, which raises the coupling high-pass. The outward and
   boost coupling capacitors were cut to 80 fF and 100 fF, which lowers the
   gain to about 20 dB. K is now above 2.5 from 0.1 to 40 GHz at
   all four corners (sparam bench, schematic netlist).

Bench supply current counted its own mirror
-------------------------------------------

Seen
   The supply bench printed a mirror error of +7% at typical.

Cause
   The bench took the current of the supply source, which also feeds the
   diode side of the bench's own PMOS current mirror (2 mA).

Fix
   The bench senses the amplifier's VDD pin on its own and adds the iref
   current, so the supply current is that of the IP alone.

Capacitors above the kit's largest MIM
--------------------------------------

Seen
   The first decap and term schematics used single MIMs of 160, 200 and
   80 um square. The review of the changed plan found them against the
   kit's rule of at most 5625 um2 (75 um square) for one MIM.

Cause
   Each capacitor was sized as one square from its value, and Magic's rule
   deck has no maximum-area rule, so nothing would have flagged it before
   the kit's own DRC.

Fix
   Every large capacitor was made an array of equal MIMs under the limit.
   The decap and the bias-line decoupling have since become thin-oxide NMOS
   capacitors to fit the core area, and each termination is 2 MIMs of
   57 um.

Operating point lost to a self-heating NaN
------------------------------------------

Seen
   One mismatch sample of the match bench at slow_hot (sample 1) had no
   result. ngspice reported that the temperature limiting function received
   NaN, then gmin and source stepping and the transient operating point all
   failed.

Cause
   The first plain Newton pass of the operating point drove the
   self-heating node of an HBT to NaN, and every later method started from
   that state.

Fix
   The sign-off options add ``noopiter``, so the operating point starts
   with gmin stepping. The same sample then converges, and the whole run
   has no failed sample.

Drive steps that never reached the reverse port
-----------------------------------------------

Seen
   The first compress deck gave no reverse tone at all.

Cause
   Its behavioural sources were scaled by ``{1-forward}``, which ngspice
   substituted as text into the expression, so the reverse source computed
   1 - 1*v(envelope)*sin(...) instead of 0.

Fix
   Each port's drive has its own parameter (drive_a, drive_b), changed by
   alterparam between the two runs.

Bench reference source starved at low headroom
----------------------------------------------

Seen
   The first bench fixture delivered 1.69 mA of iref at typical and less at
   slow_cold, where 2.0 mA was meant (supply bench, schematic).

Cause
   Its PMOS mirror was 80/0.5 um with the diode side's drain at its gate,
   while the output sat only 0.2 to 0.3 V below VDD, so channel-length
   modulation and the near-triode output pulled the current down.

Fix
   The mirror is 800/1 um, and 150 ohm holds the diode side's drain 0.3 V
   above its gate, near the output's own drop. iref is 2.01 mA at typical and
   1.92 mA at slow_cold (bias bench, schematic). The bias bench and every
   whole-amplifier bench share this source in ``benches/sources.spice``.

Temperature sweep that stayed at the corner's temperature
---------------------------------------------------------

Seen
   The first tempco deck printed the same reverse S21 at 85 C as at 27 C
   (19.58 dB at tt, schematic), and a change of 0 dB for that direction.

Cause
   ``reset``, which the deck needs after ``alterparam`` to change DIR,
   restores the temperature that the run was started at, so the
   ``option temp`` given before it was lost.

Fix
   The deck sets ``option temp`` after every ``reset``. The run log then
   shows each analysis at -20 C or 85 C, and the change is 0.53 dB in both
   directions at tt (tempco bench, schematic).

Extracted core eighteen times slower in transient
-------------------------------------------------

Seen
   The switchover bench, 3 minutes a corner on the schematic netlists, had
   not finished after 17 minutes on the first extracted core. A 10 ns cut of
   the same deck took 11 s on the schematic and 101 s on the extraction at
   tt, with the same 5015 time points and 15,100 iterations.

Cause
   Two things. The extraction couples many nets through small wiring
   capacitors, which fills in the matrix, so the sparse solver's
   factorisation took 45 s of the run. The extraction also writes every MOS
   finger as its own PSP instance: the 54-finger line switches and the
   10-finger capacitors of the bias and decap cells became 356 instances
   in place of 35, which took most of the matrix load time.

Fix
   The long transient decks (compress, switchover, function) select
   ``klu``, which cut the 10 ns cut to 45 s. It gave the same figures where
   it was tried on a short deck (sparam bench at tt: identical
   S-parameters). The line switches are now drawn in 12 fingers and every
   MOS capacitor in 2, which leaves 88 MOS instances in the extracted core.
   The whole sign-off run of the amplifier then took 10.5 minutes on eight
   cores.

   KLU was first set for every bench, and the match bench then lost the
   operating point of 2 of its 120 mismatch samples at slow_hot (samples 12
   and 27, a self-heating NaN again). The same sample 12 converged with the
   sparse solver, so the short decks keep it, as the noise deck must.

Decap row first held to a critically damped supply
--------------------------------------------------

Seen
   The first limit of the decap's own row, 6 ohm of peak supply impedance
   behind the 1 nH bond wire, failed at every corner: 9.74 to 9.97 ohm on
   the drawn decap, and 9.94 ohm on its schematic (decap bench).

Cause
   The limit was written before any run, from the line impedance
   sqrt(L/C) of about 3.2 ohm, as if the resonance were critically damped.
   The decap was designed to keep the loop through the supply stable, and
   it damps the resonance to a Q of about 3, against about 32 with plain
   capacitance.

Fix
   The row holds the peak to 12 ohm, which the damped branch meets with
   margin at every corner and which plain capacitance would miss by a
   factor of eight. Stability itself stays with the K rows of the whole
   amplifier.

Generated MOS devices against the kit's rules
---------------------------------------------

Seen
   MOS capacitors from Magic's generator failed the kit's DRC: with its
   guard ring the ring sat 0.22 um from the gates (pSD.j asks for 0.30),
   and with its gates joined the gate-bar Metal2 came within 0.15 um of the
   drain strips (M2.b asks for 0.21).

Cause
   The generator's own spacing rules are looser than the kit's deck.

Fix
   The bias and decap cells draw every MOS with ``guard 0`` and
   ``viagate 0`` and add their own substrate ties and gate straps. Both
   cells pass the kit's DRC.

Model gain scaled by a device law
---------------------------------

Seen
   The first fit of the behavioural model put its S21 at 10 GHz 0.17 dB
   below the transistors at tt and 0.21 dB below at slow_cold (model bench,
   extracted core). Without the scaling it was 0.24 dB above.

Cause
   The block benches bias their cell from the bias cell loaded by that
   block alone, and the core loads the same lines with all 54 units. The
   unit current in the blocks was 3% above the core's. The fit moved each
   block's transconductance to the core's current by the law of a
   degenerated unit, Gm = gm/(1 + gm R), which gives 0.54 of the current's
   relative change. At 10 GHz the blocks follow their current by about 0.3.

Fix
   The bdcell and boost decks measure the transfer term again with the
   reference 5% lower, and the fit interpolates between the two points at
   the core's bias-line voltage from the bias bench. The voltage is used
   rather than the unit current, because a block deck reads its unit
   current through the design's unit count. The error is now 0.01 to
   0.15 dB over the four corners.

Drive test stalled at fast_cold
-------------------------------

Seen
   The first cut of the bdcell deck's drive test ran for more than five
   minutes at fast_cold inside the model bench.

Cause
   The deck switched to Gear integration only before its last transient,
   and the new drive tests ran before it with the trapezoidal rule.

Fix
   The bdcell and boost decks select Gear in their netlist options, so
   every transient uses it.

Boost deck lost its operating point
-----------------------------------

Seen
   With its Y-matrix runs added, the boost deck failed at slow_hot: after
   three good analyses the fourth operating point ended in NaN, first in
   the bias cell's reference (model bench, extracted leaves). A first fix,
   ``noopiter=0`` in the deck's options, let that corner pass, but the whole
   sign-off run then lost mismatch sample 9 at tt the same way, after a
   singular matrix at an HBT's internal collector node.

Cause
   The deck solves its operating point more than a dozen times, and each
   solve falls back to gmin and source stepping. Which solve fails moved
   with any small change to the deck, so ``noopiter=0`` had only moved the
   failure. It does not clear the configuration's ``noopiter``.

Fix
   The boost and bdcell decks give every node 1 nS to ground
   (``rshunt=1e9``). Both failing runs then converge, and the figures move
   by less than 0.01%.

Gain cells at half current through the drawn ground
---------------------------------------------------

Seen
   Extracted with wiring resistance, the first drawn core ran every gain
   unit at 0.26 to 0.28 mA instead of 0.5 mA at tt, and its vss nodes in
   the gain cells sat 31 to 40 mV above the reference's (units bench, tt,
   first drawn core extracted with ``parasitics = "rc"``). With capacitance
   only, vss is one ideal node and nothing showed it.

Cause
   The core returned about 28 mA on 4 um Metal2 rails to one pin beside the
   reference, and the bdcell returned two rows of ballasts on a Metal1 bus
   that reached its rail only at its ends. With the 44 ohm ballast, 1 mV of
   ground offset moves a unit's current by about 2%.

Fix
   Every leaf lands its vss on a TopMetal1 strip, the bdcell and boost
   ballasts through a via'd rail at every unit, and TopMetal2 straps over
   the core join the strips to vss pins on all four edges. The reference is
   drawn as a row of gain units, and its ground is one strap that joins the
   gain cells' strap under the boost and carries nothing else. The core's
   configuration extracts with wiring resistance and holds every gain unit
   within 3% of iref/4.

Unit current pulled by base current and self-heating
----------------------------------------------------

Seen
   With no wiring resistance at all, the gain units ran from 3.6% below
   iref/4 at slow_hot to 2.3% above it at fast_cold (units bench, schematic,
   RBR of 1 kohm), so a 3% row could not hold once the drawn ground added
   its own offsets.

Cause
   Two errors of opposite trend. The reference gives up the base current of
   all 58 units on its line, 0.7% of iref at fast_cold (beta near 2100) and
   5% at slow_hot (beta near 280). The gain units sit at Vce near VDD and
   the diode-connected reference near 0.87 V, so with the npn13G2's thermal
   resistance of about 11 K/mW a gain unit runs about 2 K hotter and draws
   1.3% (slow_cold) to 3.1% (fast_cold) more than the reference.

Fix
   RBR grows to 1.76 kohm, so that the reference's base path drops more
   than a gain unit's in proportion to base current, and RBL (19 kohm from
   iref to vss) bleeds a share of iref that tracks the self-heating term.
   On the schematic the gain units then lie within -0.6% and +0.9% of iref/4
   at the four corners (units bench, schematic).

Overdrive margin short at fast_cold
-----------------------------------

Seen
   With the drive stepped past compression, the first collector to reach
   1.6 V at fast_cold was ib2 in the forward direction, with y within 1 mV
   of it, and ia2 with x in reverse. The highest safe input lay 5.7 dB above
   the input 1 dB compression point, against the 6 dB of the overdrive row
   (overdrive bench, fast_cold, capacitance extraction, with the boost's
   first regrounded layout).

Cause
   The inner lines sit at VDD (1.26 V at fast_cold) through their chokes,
   and past compression the boost's collector current swings to about
   twice its bias into the open end of inner line B. Near the limit the peak
   rises about 32 mV per dB of drive. Lowering the boost's gain moves the
   compression point and the crossing together, so it does not help.

Fix
   The boost's final layout turns its devices so that their bases face the
   channel, with 30 fF of base wiring a node in place of 47 fF and 50 fF on
   x and y in place of 40 fF. With it the margin at fast_cold is 6.37 dB (``signoff run signoff/cauda.toml``,
   overdrive bench), so the row holds with 0.37 dB to spare. Lowering the
   inner lines' DC level by 30 to 50 mV with a few ohms in series with each
   inner-line choke inside the core would add about 1 to 1.5 dB, and is the
   next step if the margin shrinks.

Gain lost to the wiring resistance of the base nets
---------------------------------------------------

Seen
   Extracted with wiring resistance, the core gave 12.4 dB of S21 at tt
   and 9.9 dB at slow_hot, with 3.1 to 3.2 dB of ripple at slow_hot and
   slow_cold, against 16.4 dB and 0.37 dB with capacitance only (sparam
   bench on both extractions, tt).

Cause
   Magic extracts no wiring resistance to an npn13G2 and lumps the bases
   of each device at one node of its base net, which is the terminal of
   the base resistor, the net's only resistor. Every base resistor hung at
   the end of a one-cut stack, so 44 to 47 ohm (bdcell) and 17 ohm (boost)
   of its head contact and vias stood in series with the signal. The
   capacitor plates reached their taps through one TopVia1 cut and 2 x 2
   arrays below it, 7 to 10 ohm each.

Fix
   Every plate stack is an array, 0.3 to 0.8 ohm from plate to line pin.
   Each base resistor hangs from its coupling capacitor's bottom-plate tap.
   A label on the tap roots the leaf's own extraction there, but the
   core's flattened extraction drops the leaves' labels and roots the net
   at the resistor's terminal again, which still left 22 and 43 ohm in the
   gain cells. The base resistors are therefore drawn 2 um wide at the same
   value (RBI 2/2.3 um, RBO 2/4.15 um, RBF and RBR 2/1.67 um), so that each
   head has a bar of six contacts, and the bases now hang 3.3 ohm (gain
   cells) and 4.2 ohm (boost) from their capacitors (``make risers``).
   With the other fixes of this round, S21 with wiring resistance is
   15.2 dB at tt and 13.2 dB at slow_hot, and the ripple is at most
   1.3 dB (``signoff run signoff/core.toml``, sparam bench).

Emitter landing above its budget
--------------------------------

Seen
   Each emitter reads 2.99 ohm to its ballast in the gain cells and the
   reference and 2.87 ohm in the boost (``make risers``), against the
   1.5 ohm of the plan.

Cause
   About 2.3 to 2.5 ohm of it lies inside the kit's own cells: the eight
   Via1 cuts on the npn13G2's emitter (about 1.1 ohm) and the ballast's
   poly contact bar (about 1.15 ohm). Landings of 3, 6 and 20 Via1 cuts gave
   5.55, 4.03 and 2.99 ohm in the gain cells, and landings of 11 and 22 cuts
   gave 3.22 and 2.81 ohm in the boost. A landing that draws eight more cuts
   over the kit's fixed npn13G2 gave 2.22 ohm and was not kept.

Fix
   None below the floor. The landings are drawn alike, so every unit reads
   within 0.12 ohm of every other, which holds their currents together to
   about 0.1%. The item stays on the pending list.

Inner padding cut against the overdrive margin
----------------------------------------------

Seen
   With each tap's padding cut by its extracted wiring (CPI from 100 to
   16 fF, CPO from 100 to 46 fF), y reached 1.6 V only 4.16 dB past the
   input 1 dB point at fast_cold and 5.33 dB at tt (overdrive bench,
   ``signoff run signoff/cauda.toml``), against the 6 dB row.

Cause
   The lighter inner lines raise the gain up to x and y by more than they
   move the output stage's 1 dB point, so the boost's collector reaches
   1.6 V at a lower input. Three changes were run on copies of the
   fast_cold deck: CPI at 50 fF gave 5.12 dB, 5 ohm in series with each
   inner choke gave 5.23 dB, and CPI back at 100 fF gave 6.52 dB.

Fix
   Each line is fed from its choke through a 9.9 ohm resistor in the term
   cell, on a new pin of the core, which holds each line 70 to 120 mV below
   VDD at tt. With it both paddings are cut, and the margin is 6.18 dB at
   fast_cold and 7.87 dB at tt (sign-off run). The feed also damps the
   chokes, and the lowest Rollett K rose from 2.6 to 8.5. The plan was
   changed and reviewed for it (design review, L1 and L2).

Collector rise at a DIR edge with the feeds
-------------------------------------------

Seen
   With the feeds the bias bench read a collector rise of 0.16 to 0.21 V at
   a DIR change, against 0.09 to 0.12 V before and the 0.16 V row.

Cause
   The rise was taken over the line's level before the edge. A line that
   loses its current now settles 80 to 120 mV higher than it started,
   because its feed resistor no longer drops it, and that step was read as
   part of the kick.

Fix
   The bench takes the rise over the higher of the settled levels before
   and after the edge, which is the kick above where the line rests. It is
   0.13 to 0.15 V (bias bench at every corner). The absolute collector
   peak across both edges stays in row ``switch_vc_peak``.

Reference units read as gain units
----------------------------------

Seen
   With the feeds the units bench stopped at three corners: it found 28
   reference units and 30 gain units on, against 4 and 54 (units bench,
   post).

Cause
   The bench tells the diode-connected reference from the gain units by
   Vbc. The split sat at -0.12 V, and the feeds bring the gain units'
   collectors to 23 mV above their bases at slow_hot.

Fix
   The split is at 0 V: the reference sits at +35 to +45 mV and the gain
   units at -23 mV or below at every corner. A test holds a gain unit at
   -23 mV.

Model term fitted with its choke
--------------------------------

Seen
   With the feeds the model's S21 differed from the transistors' by 0.64 to
   0.70 dB (model bench), against the 0.5 dB row.

Cause
   The term deck first hung the choke on the new feed pin, so the fitted
   termination carried the choke, which the model also draws apart.

Fix
   The term deck leaves the feed pin open. The error is 0.02 dB at
   fast_cold and 0.11 dB at slow_hot (model bench).

Unit currents follow the pin that the extraction makes the port
---------------------------------------------------------------

Seen
   Labelling the vss pins at the bottom and top edges of the right half,
   over straps that were already drawn, mirrored the pattern of unit
   currents: stage A's cells went from about 1% above stage B's to about
   2% below (units bench, tt, core extracted with wiring resistance).
   Reordering the same labels, with no metal changed, mirrored it back.

Cause
   The extraction makes one labelled piece of vss the port (the last one
   labelled) and the bench grounds only that node, while the level above
   joins every vss pin. The ground then sits about 1 mV higher on the half
   away from that pin, which moves its units by 2 to 3%.

Fix
   None in the design. The row ``core_rc_unit_current`` stays on the
   pending list as a fault of the extraction, with the unit row of the
   capacitance extraction and the runs with both label orders standing in.

Riser figure counted wiring capacitors as devices
-------------------------------------------------

Seen
   ``make risers`` had given every inductor node's riser at most 0.40 ohm.
   Read again, the same extraction gives 0.87 to 1.39 ohm from each pin to
   the devices it feeds.

Cause
   The reader took every line that starts with C as a device, so the
   extraction's wiring capacitors (Cw) made every node along a riser a
   device end, and the figure stopped at the first of them.

Fix
   The reader skips wiring capacitors, and a test puts one halfway up a
   riser. The honest figures include each leaf's own plate stack and bus
   (0.3 to 0.8 ohm) and are over the 0.5 ohm budget, so they are on the
   pending list.

Boost collector wiring above the current limits
-----------------------------------------------

Seen
   At 0.8 mA a unit (fast_hot with margin) the boost's 16 units of one
   direction put 12.8 mA on x or y. Each 3 um Metal3 pin carried at most
   6 mA at Metal3's 2 mA/um, and the 0.8 um trunks and 1 um edge columns
   were also too narrow (boost layout, by hand from its drawn widths).

Cause
   The pins and trunks were drawn before the current limits were set for
   the fast_hot current.

Fix
   The x and y pins are 6.8 um of Metal3 and the trunks Metal3 and Metal4
   in parallel, all at 1.9 mA/um or less, and the core's x and y drops are
   6.8 um wide. It cost x and y about 30 fF of wiring each (80 fF in the
   boost's own extraction) and S21 about 0.5 dB at tt on the capacitance
   extraction (sparam bench).

Leaf strips that opened and shorted nets
----------------------------------------

Seen
   The first term with its TopMetal1 strip failed LVS with its MIM bottom
   plates cut off from vss, and the first decap with its strips failed LVS
   with vdd shorted to vss (signoff's LVS of each leaf configuration).

Cause
   The term's MIMs moved up 2 um to make room for the strip, which left a
   gap between the Metal5 rail and the bottom plates. In the decap the vss
   stacks were placed in windows computed from the wrong column, which
   overlapped the Metal3 vdd plates.

Fix
   The term's Metal5 rail reaches up under the MIMs, and the decap's
   windows lie between one column's plate and the next. Both leaves pass
   DRC and LVS.

Spaces beside wide lines and a latch-up distance that the kit's deck passed
---------------------------------------------------------------------------

Seen
   Measured as the rules are worded, by a KLayout run outside the project's
   checks, the leaves and the core broke four rules that the kit's deck in
   signoff's drc passed: M1.e (0.18 um between each emitter landing and its
   row's tie, 19 in bdcell and 4 in bias), M2.e (0.23 um between the units'
   base plates and the collector bus, as many), TM2.bR (3 to 4.5 um between
   TopMetal2 straps and risers over runs of 84 to 119 um, 20 in the core)
   and LU.b (N+ Activ of the middle line capacitors up to 46 um from a
   substrate tie, 6 in bias).

Cause
   Those spaces were drawn to the plain space of their layer, not the larger
   one beside a wide line, and the capacitors were tied only at the cell's
   side edges and below. The kit's deck checks the wide-line spaces against
   a layer's own wide part and reported none of them, and it flags only N+
   Activ with no tie within 20 um at all.

Fix
   The units' tie row starts 0.04 um higher and the collector bus 0.01 um
   higher, the TopMetal2 straps, risers and columns keep 5 um apart, and in
   the bias cell the inner capacitor pair moved 0.4 um in for a tie between
   the pairs and another beside the inner capacitor. The same run finds no
   violation in any leaf or in the core (no capacitor Activ is more than
   11.7 um from a tie), and the kit's DRC and signoff's LVS pass.

Compression decks lost their operating point
--------------------------------------------

Seen
   With the core's wide-line spaces and the bias cell's ties redrawn, the
   compress and overdrive benches gave no value at tt (forward) and at
   slow_hot (reverse) in ``signoff run signoff/cauda.toml``: the
   temperature limiting function received NaN in dynamic gmin stepping,
   and true gmin stepping, source stepping and the transient operating
   point then all failed.

Cause
   As in the boost deck's failure above, which of the decks' solves falls
   into the NaN moves with any small change to the extracted netlist.

Fix
   The compress and overdrive decks give every node 1 nS to ground
   (``rshunt=1e9``), as the bdcell and boost decks do. All four runs then
   converge (``signoff sim`` of each bench at tt and slow_hot, capacitance
   extraction), and the overdrive margin at tt is 7.85 dB against 7.87 dB
   before the redraw.
   The overdrive deck now also runs to its end at fast_hot and
   fast_slowpass (``make crossings``), where it had stopped with "timestep
   too small".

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
   Extracted with wiring resistance, the core gives 12.4 dB of S21 at tt
   and 9.9 dB at slow_hot, with 3.1 to 3.2 dB of ripple at slow_hot and
   slow_cold, against 16.4 dB and 0.37 dB with capacitance only (sparam
   bench on both extractions, tt).

Cause
   Magic extracts no wiring resistance to an npn13G2 and lumps the bases
   of each device at one node of its base net. In every bdcell and in the
   boost that node lies at the base resistor's end, 44 to 47 ohm (bdcell)
   and 17 ohm (boost) of extracted wiring away from the coupling capacitor,
   so the whole base net's resistance stands in series with the signal.
   Moved to the capacitor's end in a copy of the extracted netlist, the same
   run gave 13.7 dB. The remaining 2.7 dB has not been traced. The
   extraction also puts 3.5 ohm (boost) and 5.6 ohm (other units) of
   wiring between each emitter and its 44 ohm ballast, which adds to the
   degeneration.

Fix
   None yet. The flatness rows on the resistance extraction and the gain
   that E3 asks back stay on the pending list with their figures. The base
   resistor's head and the emitter strap are the places to shorten.

Boost collector wiring above the current limits
-----------------------------------------------

Seen
   At 0.8 mA a unit (fast_hot with margin) the boost's 16 units of one
   direction put 12.8 mA on x or y. Each 3 um Metal3 pin carries at most
   6 mA at Metal3's 2 mA/um, and the 0.8 um trunks and 1 um edge columns
   are also too narrow (boost layout, by hand from its drawn widths).

Cause
   The pins and trunks were drawn before the current limits were set for
   the fast_hot current.

Fix
   None yet. Wider pins, or Metal3 and Metal4 in parallel under them, need
   the core's riser landings to move with them. The item stays on the
   pending list.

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

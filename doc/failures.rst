=======================
padtrim design failures
=======================

1 Failures met in design
========================

Each failure below was met in a simulation of this project. The entry names
the block, what was seen, its cause and the fix now in the design.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Block
     - Seen
     - Cause
     - Fix
   * - padtrim_buffer
     - First-stage gain of about 13.
     - lvt input pair at L = 0.5 um gave gm/gds of about 14.
     - Pair at L = 1 um.
   * - padtrim_buffer
     - Input pair out of saturation at ff, 85 C with X = 0.17 V
       (vds - vdsat = -17 mV).
     - A 2/1 NMOS mirror set the pair's drains at 0.65 V.
     - 16/1 mirror in weak inversion, +89 mV of margin.
   * - padtrim_buffer
     - Buffer INL of -1.5 LSB at ff and -3.6 LSB at ff with 1.62 V, and
       8 degrees less phase margin.
     - A 32/2 mirror under 8 x 16/1 output devices left 27 mV between the
       first-stage outputs, an offset that grew as the pair neared triode.
     - Mirror and second stage from the same 16/1 unit; INL -0.05 LSB.
   * - loop bench
     - The loop could not be broken by a series source from the bench.
     - OUT and FB are joined inside the buffer cell.
     - Loop gain from the closed-loop impedance matrix of two current
       injections, checked once against a Tian cut of a copy of the cell.
   * - loop bench
     - A 1% closed-loop slope limit passed until OUT was within 0.1 V of
       VDD, so it did not show the input stage leaving saturation.
     - The slope is set by the loop gain, which stays high until late.
     - Input range from a 50 mV vds - vdsat margin on every signal-path
       device.
   * - padtrim_logic
     - A calibrated channel went through its final reset twice.
     - The reload took the old stored trim code on the cycle that the
       search wrote the new one, then saw the change.
     - The reload takes the search's final code on that cycle.
   * - padtrim_logic
     - A code written in the first two cycles after RST_N was lost.
     - The reset synchroniser holds the registers for two cycles.
     - Not changed; the datasheet states that writes wait two cycles.
   * - channel bench
     - ngspice spent five minutes expanding the gate netlist before the
       transient began.
     - The kit's MOSFET subcircuits carry their model bins, and ngspice's
       default expansion grows faster than linearly with the instance
       count.
     - Runs use ngspice's reduced-memory PDK mode (ngbehavior=hsa, which
       signoff sets); the logic lost its 11 output registers.
   * - padtrim_core
     - Y shorted to the trim control lines.
     - The trim capacitor nodes t0 to t3 had the names of the ports T0 to T3,
       and SPICE ignores case.
     - Nodes renamed tc0 to tc3.
   * - core bench
     - Lower-bit weights off by 0.5% to 25%.
     - ngspice's default reltol of 1e-3 leaves Newton errors of the order
       of a lower-bit step on the floating nodes.
     - reltol = 1e-4 in every array bench; lower bits read at Y.
   * - core bench
     - Lower bits read 0.3% off 190 ns after an edge.
     - X follows the VREFN pin, whose 50 Ohm and 1 nF settle in 50 ns
       steps.
     - Samples taken 490 ns after the edge.
   * - padtrim_core
     - At ss the trim capacitors lagged Y by hundreds of ns and bit 4 read
       0.36% heavy.
     - The standard trim transmission gate reached 400 kOhm with Y near
       0.8 V.
     - lvt PMOS on the high side of the trim switches.
   * - core bench
     - The whole tt droop came out as 1 pA per volt on each node.
     - ngspice's default gmin of 1e-12 S on every junction.
     - gmin = 1e-15 in every array bench.
   * - padtrim_core
     - Unit bits took 22 ns to settle at ss.
     - 0.42 um of switch per unit.
     - 0.84 um per unit, 7.4 ns at ss.
   * - padtrim_comparator
     - Offset above 2 mV.
     - The input pair was off during hold and its channel charge, switched
       on at the strobe, moved the held node.
     - The first-stage tail also runs while TRACK is high.
   * - padtrim_comparator
     - The strobe kicked INP by 12 to 44 mV, which was integrated as
       offset.
     - The tail node sagged during hold.
     - The end of the ramp clear is delayed by an RC of res_high_po and a
       MIM; starved inverters first used for it made ss 91 ns.
   * - padtrim_comparator
     - About 0.5 mV of hysteresis.
     - The second-stage feet kept the last decision's voltages, and the
       latch outputs saw loads that followed the last decision.
     - Feet reset to VDD, both latch outputs buffered by equal inverters.
   * - padtrim_comparator
     - +/-0.25 mV offset changing sign with corner; the +/-0.2 mV decisions
       failed at ss and ff.
     - Pair drain coupling charged the held node during integration.
     - Cascodes on the pair, opened with the tail so the strobe kick falls
       from 44 mV to about 6 mV.
   * - noise bench
     - .noise did not run, vectors were lost between plots, and a
       comparison in a let was read as a redirect.
     - A save list stops .noise; plots are replaced; > redirects.
     - delete all after the transient, values kept in set variables, gt
       for comparisons.
   * - channel bench
     - The channel run had not finished after 30 minutes of CPU with the
       logic as 3,200 transistors.
     - Every kit MOSFET is evaluated at every time point, and the logic
       switches at every clock edge.
     - The long benches run the same gate netlist in Icarus through
       d_cosim with a kit buffer at transistor level on each port; the
       power bench keeps the transistor view.
   * - padtrim_core layout
     - Magic's full DRC gave 408 poly.2 errors in the switch row's logic
       tiers.
     - With a 1.05 um channel the NMOS and PMOS gate-contact poly pads of
       each column faced each other 0.125 um apart.
     - Upper PMOS row raised by 0.1 um, a 1.15 um channel.
   * - padtrim_core schematic
     - ngspice stopped with "Mismatch: 17 formal but 7 actual params" in
       the core bench.
     - .param lines inside padtrim_core_switch fail when the subcircuit is
       defined twice, as when a bench includes the file and signoff also
       supplies the cell.
     - Junction-area expressions written inline on each device line.
   * - padtrim_core layout
     - The X wiring parasitic was 2.5 fF a unit on bit 10 but 1.4 fF on
       bit 6, about 1.4 LSB at the 1024 carry.
     - Units of a bit were joined on met3 under full-width X rungs, and
       the number of joins does not scale with a bit's units.
     - No met3 joins; one identical tab a unit; narrow top-plate bridges
       away from tabs and tracks (5.07 to 5.10 fF a unit on bits 5 to 10).
   * - padtrim_core layout
     - The bit track nearest the X contacts took 0.1 to 0.2 fF a column.
     - Met2 tracks were open to the X contact edges between rows.
     - A VSS shield track on the inner side of every upper column.
   * - padtrim_core layout
     - Magic refused every via4 placed over a MIM contact.
     - A via4 in the parent cell may not overlap the generator's own cut.
     - Every via4 lands on met4 in a gap between rows.
   * - padtrim_core layout
     - The bit 5 unit read 0.08 fF low with its tab turned left and
       0.15 fF high facing the bridge's X contact.
     - Its neighbours are Y units, unlike those of the upper units.
     - Tab turned towards its Y neighbour; it now matches the upper units.
   * - padtrim_core layout
     - 6 fF of wiring from X to Y.
     - The met5 drops of X ran over Y contacts.
     - Drops moved into the gaps beside the contacts, 3.7 fF left.
   * - padtrim_core
     - On the extracted core the balance trim code at tt moved from 7.50
       to 10.68.
     - The wiring of Y to VSS extracts at 35 fF against the 150 fF
       estimate, and 3.7 fF of X-to-Y wiring adds to the bridge.
     - Bridge from 7.79 um to 7.56 um; balance codes 7.38, 7.16 and 7.60
       at tt, ss and ff on the extracted core (core bench).
   * - layout build
     - A script error left the previous GDS in place and ``make layout``
       passed.
     - The build only checked that the file existed.
     - The script deletes the GDS before it draws.
   * - padtrim_buffer
     - At ff, 85 C and 1.62 V (crossing ff_hot_low) the input pair was
       41 mV from triode at X = 0.17 V.
     - At the low supply the n-well lifts the lvt pair's threshold less,
       and the 16/1 mirror unit set the pair's drains too low.
     - Mirror and second-stage units widened to 28/1; the floor at that
       crossing is now 0.147 V (runs/crossings.txt, schematic), kept as
       the row input_floor_low_supply.
   * - channel bench
     - With reltol=1e-4 the levels after the full-scale step moved by up
       to 0.08 LSB.
     - The charge on the floating top plates drifts with each Newton
       residual, and a full-scale step takes many time points.
     - Newton at reltol=1e-5; xtrtol=70 keeps the step control at the
       default reltol x trtol of 7e-4, since ngspice cuts trtol to 1 when
       XSPICE devices are present.
   * - padtrim_comparator
     - At ff, mismatch sample 3 of the channel configuration ended
       calibration at trim code 6, carries -0.65 to -0.94 LSB, for a
       balance near 7.5, and the same deck with a longer save list ended
       at code 8. On the memory bench the first cut missed 2 of its 4
       decisions 0.1 mV either side of its trip point at tt and 1 at ff,
       so it has no memory figure there. An earlier version of the bench,
       at reltol 1e-4 throughout, gave the same decision either side in 9
       of 30 mismatch samples, and in ff sample 19 a slow decision lifted
       the hold node from 386 mV to 506 mV and left 0.9 mV on it at the
       next track's opening.
     - The first stage ran until the latch had decided. At ff the ramps
       reach the pair's drains about when the latch decides, so a late
       decision let the pair leave saturation, the tail rise towards VDD
       and the pair's channel lift the floating hold node. The compressed
       ramps also left the latch almost no difference to resolve, so
       decisions near the trip point followed the step sequence.
     - The integration stops at a ramp level set by a detector on both
       ramps, and clamp cascodes then hold the pair at its tracking point
       while the latch resolves on frozen ramps. No decision is missed at
       the three corners, and comparator_memory reads 0.0007, 0.0009 and
       0.0004 mV at tt, ss and ff (memory bench, schematic). Where the
       first cut made opposite decisions its held values also differed by
       under 0.002 mV, so the memory figure alone does not show C1 on this
       bench; the row comparator_resolution does.
   * - memory bench
     - The bench's trtol, set in its control section, left the time
       points unchanged.
     - ``reset`` restores the deck's own options.
     - trtol is set after each reset.
   * - model bench
     - From the four trim bits measured one at a time on the extracted
       core at tt, the balance fell at trim code 6.8. An AC measurement of
       the calibration step at codes 6, 7 and 8 put it at 7.35, as the
       core bench's transient does (7.38).
     - The trim nets couple to one another and to Y. With one bit set,
       the coupling of its net to the other, unset trim nets adds to Y;
       with both set it does not, so a code adds less than the sum of its
       bits (codes 6 and 7 by 0.11 and 0.26 of a bridge).
     - The array bench measures what every trim code adds to Y, and the
       model takes that table in place of four binary capacitors. The
       model's balance is then 7.27 at tt and the forced-trim carries of
       the channel agree with it within 0.02 LSB.
   * - noise bench
     - In mismatch samples the noise bench gave no comparator figure.
     - Its timing copy steps BUS 1 mV above the held value and required
       latch_n to fall. A sample whose offset exceeds 1 mV decides the
       other way, so the integration was never timed.
     - The integration is timed to whichever latch side falls, the one
       that the decision names, or to the stop detector if that comes
       first. The nominal figures are unchanged (32.2 uV at tt).
   * - agreement bench
     - The first whole sign-off run with the agreement bench ran only its
       three seeds at each corner, so the channel never calibrated beside
       the model's search and no carry was predicted from the block
       benches' unit values alone.
     - signoff runs the seeds of a seeded row and no nominal sample, and
       only the nominal run does those two things.
     - The configuration adds model_agreement_nominal, inl_model_nominal
       and dnl_model_nominal (stretch) with the same limits. In the next
       clean-clone run the nominal agreement gap was 0.019, 0.455 and
       0.060 LSB at tt, ss and ff.
   * - padtrim_buffer
     - OUT overshot the full-scale step up by 0.135 V (17% of the step)
       at tt, 0.086 V at ss and 0.189 V at ff, and the return from a
       refresh at ff by 0.26 V. The step down did not overshoot. Step
       and refresh benches, ``signoff sim``, extracted core.
     - Eight 40 uA source units charged the 5 pF line at about 5.3 V/us
       (20% to 80% of the step), below the 10 V/us at which the first
       stage slews Cc. In a transient of the buffer alone the first stage
       pulled o1 from 0.56 V to 0.32 V at tt, which cut the second stage
       off, and OUT kept rising until o1 was back.
     - Both second-stage devices are sixteen units (80 uA), so the line
       is charged faster than Cc slews, and o1 falls by only 56 mV at
       tt in the same transient. The step bench read no overshoot at any corner,
       slew of 7.3 V/us up at tt and settling of 290/290, 350/340 and
       200/240 ns at tt, ss and ff. The loop bench read 86.0, 93.2 and
       77.6 degrees of phase margin and unchanged input range and
       output noise. The buffer draws 40 uA more. The refresh bench runs
       in test mode, where OUT also drives BUS and ATEST through the bus
       switch, and there the return from a refresh at ff still overshoots
       by 0.058 V.
   * - padtrim_buffer
     - Cc raised from 1.0 pF to 1.29, 1.51 and 1.74 pF left 14%, 7.7%
       and 2.3% overshoot at ff in the transient of the buffer alone.
       With 1.74 pF the loop crossover fell from 5.9 MHz to 3.6 MHz and
       the steps settled in up to 537 ns at ss.
     - The first stage then slews Cc more slowly than the output stage
       can follow, at the cost of a proportionally slower loop.
     - Not taken. A crossover of 3.5 MHz at ss is a closed-loop time
       constant of about 45 ns, over the 40 ns that every settling of X
       in calibration is budgeted for.
   * - padtrim_buffer
     - Second stages of twelve and fourteen units left 6.2% and 2.2%
       overshoot at ff in the transient of the buffer alone. Twelve units
       with Cc at 1.29 pF left none, settled in up to 425 ns at ss and
       lowered the crossover to 4.8 MHz.
     - The same race between the two stages, which is closest at ff.
     - Not taken. Fourteen units leave little margin at ff for mismatch,
       and the twelve-unit variant saves 20 uA only by slowing the loop
       by a fifth, which every settling of X in calibration would follow.
   * - padtrim_core
     - The half-step plate drawn at half the area of trim plate 0 (3.86
       um) moved polarity P's crossing by 0.59 code at tt, not 0.5 (core
       bench, extracted core).
     - Its switch and route add about 7 fF to Y, as trim plate 0's do: that
       plate adds 82 fF where the step from code 7 to 8 is 60 fF. A plate
       of 0.59 code rounds at 0.59 of a code, so the residual would lean
       by about 0.09 step towards the code below.
     - Plate of 3.5 um, which moves the crossing by 0.50, 0.50 and 0.52
       code at tt, ss and ff (core bench, extracted core). The search
       then rounds at the middle of a code.
   * - padtrim_core
     - With the half-step plate at the top of the trim column, next to
       trim plate 0, the extracted core had 8.85 fF from the plate's net
       to tc0.
     - The plate's route ran beside tc0's for about 90 um. Codes 7 and 8
       differ in every trim bit, so the plate's share of Y would change
       from one code to the next.
     - The plate sits at the bottom end of the trim column, four sites
       from the bridge, with its own short met4 line inside the tc3 line.
       Its coupling to all trim nets is 1.62 fF and to X and bits 6 to 10
       none that the extraction reports.

2 Attempts at the stretch DNL row
=================================

The stretch row holds the DNL at every code after trim within +/-0.5 LSB on
the model at every seed. Each attempt is given with the model bench's
figures over its ten seeds at each of tt, ss and ff (``signoff sim
signoff/padtrim.toml model --corner tt,ss,ff --samples 10``, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Attempt
     - Change
     - Worst DNL over 30 seeds
     - Seeds outside +/-0.5 LSB
   * - None (search takes the ceiling)
     - The clean-clone sign-off run of 2026-12-23 before the plate.
     - -0.63 to +0.60 LSB
     - 5 of 30
   * - 1, centred residual
     - Half-step plate in polarity P. Every seed ends at trim code 7 for
       balances of 6.90 to 7.41, and the residual lies within -0.41 to
       +0.10 step (-0.18 to +0.05 LSB).
     - -0.47 to +0.24 LSB (ff seed 3 at the 1024 carry)
     - 0 of 30

The first attempt meets the row, so the larger upper unit and the other
arrangement of the upper bits were not tried.

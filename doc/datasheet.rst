..
   ============================================================================
   datasheet.rst    padtrim product datasheet
   ============================================================================

=================
padtrim datasheet
=================

1 Description
=============

padtrim is an 11-bit programmable bias-voltage DAC channel for the analog
bias lines of a SKY130 image-sensor readout chip. A split
charge-redistribution array of MIM capacitors sets a floating top plate X: a
6-bit upper array on X and a 5-bit lower array with its termination on Y,
joined by a slightly oversized bridge. A gain-of-two Miller buffer with an
lvt PMOS input pair drives the 5 pF bias line. A 4-bit trim bank on Y is
stepped up from zero at start-up until the shared comparator sees one
upper-LSB step equal to the all-ones lower step plus one. Each comparison is
made in both polarities, so the comparator's offset cancels. Four channels
share one comparator, one sequencer and one bus.

The main figure is the DNL at the six upper-bit carries after calibration,
within +/-1 LSB at every corner and mismatch seed on the extracted core, with
1 MS/s updates into 5 pF.

The blocks of one channel and the shared parts are shown below.

.. code-block:: text

    VREFP VREFN                                              padtrim_channel
      |     |   +-------------------------------------------------------------+
      +-----+-->| padtrim_core: upper array 1..32 Cu on X, lower 1..16 Cu +   |
                | termination on Y, bridge Cb, trim bank t..8t on Y, switches |
                |        X ---> padtrim_buffer (gain 2) ---+---> OUT (5 pF)   |
                |        FB <--------- divider tap --------+                  |
                +-------------------------------------------|-----------------+
                                                            | padtrim_busswitch
        channels 1 to 3 (bus switches) ---------------------+--- BUS ---> ATEST
                                                            |   (test switch)
                                  padtrim_comparator <------+
                                     | decision
                                     v
    CLK RST_N CODE ADDR WE ---> padtrim_logic ---> plates, trim, resets, DONE,
    REFRESH TEST TEST_CMP TRIM_FORCE              CAL_FAIL, COMP_OUT

The blocks are listed in the table below with their sources.

=================== ==================================== ====================================
Block               Contents                             Source
=================== ==================================== ====================================
padtrim_core        MIM array, bridge, trim bank,        circuit/padtrim_core.spice, drawn by
                    half-step plate, bottom-plate        layout/padtrim_core.tcl
                    switches, top-plate resets
padtrim_buffer      Two-stage Miller buffer, gain 2,     circuit/padtrim_buffer.spice
                    res_high_po feedback divider
padtrim_comparator  Double-tail latch comparator with a  circuit/padtrim_comparator.spice
                    ramp-level stop and clamp cascodes
padtrim_busswitch   Transmission gate from OUT to BUS    circuit/padtrim_busswitch.spice
padtrim_logic       Trim search, four channel slices,    rtl/padtrim_logic.sv
                    test mode, on sky130_fd_sc_hd
=================== ==================================== ====================================

2 Ports
=======

The ports of padtrim_top are listed below. Digital inputs are sampled at the
rising edge of CLK.

===================== ========= ==============================================================
Port                  Direction Description
===================== ========= ==============================================================
VDD, VSS              supply    1.62 V to 1.98 V
VREFP, VREFN          input     0.6 V and 0.2 V, each through 50 Ohm with 1 nF at the pin
IBIAS                 input     5 uA into the pin
CLK                   input     4 MHz
RST_N                 input     Asynchronous reset, low active; calibration of the group
                                starts when it rises
CODE[10:0], WE        input     Code write to channel ADDR
ADDR[1:0]             input     Channel of a write, a refresh or test mode
REFRESH               input     With ADDR, resets the channel's top plates and reloads its
                                code
TEST, TRIM_FORCE[3:0] input     Test mode: forced trim code on channel ADDR, BUS to ATEST
TEST_CMP              input     In test mode, repeated comparisons on the test channel
OUT                   output    About 0.4 V to 1.18 V into the 5 pF bias line
ATEST                 output    BUS in test mode
DONE                  output    Every channel calibrated
CAL_FAIL              output    Some channel failed its calibration
COMP_OUT              output    Last comparator decision
===================== ========= ==============================================================

3 Operation
===========

3.1 Normal operation
--------------------

After calibration each channel's top plates are reset once with every
bottom plate at VREFN, X to VREFN and Y to VREFP, and the stored code is
loaded. A write then moves only bottom plates, so an update is a charge
redistribution with no reset glitch on the bias line. A write reaches the
plates at the rising edge that takes it, and a channel written every fourth
cycle runs at 1 MS/s. Writes in the two cycles after RST_N rises are lost to
the reset synchroniser, and writes during calibration are stored and applied
after it.

The span as built is about 0.78 V rather than 0.8 V, because the top-plate
parasitic on X attenuates the array by about 3%. One LSB is the measured span
over 2047, 383 uV at OUT at tt.

3.2 Calibration
---------------

Channels calibrate one after another from the rise of RST_N. At each trim
code from 0 up the sequencer compares polarity P, in which the upper LSB
steps in and the lower array steps out, and then polarity N, the same step
with the other sign. A vote means that the lower step is still the larger.
The search ends at the first code where neither polarity votes, and the
final code is the vote count halved and saturated at 15. Code 0 is a
self-test where both polarities must vote, otherwise the search restarts, at
most three times, and then CAL_FAIL rises. A final code of 0 or 15 also
raises CAL_FAIL.

Each polarity stops voting at the first code at or above its crossing, so
alone it takes the ceiling of the balance code. A half-step plate on Y
therefore joins polarity P's comparisons and is parked at VREFP otherwise.
It moves P's crossing half a code down (0.50 code at tt and ss and 0.52 at
ff on the extracted core, core bench), so the two polarities' crossings
interleave at half a code and the halved vote count is the code nearest the
balance for any comparator offset. Over a uniform balance and an offset of
0.6 code rms the residual (final code less balance) then has a mean of zero,
0.32 step rms and a window of +/-0.75 step, and at zero offset it lies within
+/-0.5 step. Without the plate it would have a mean of +0.25 step, 0.41 step
rms and a window of -0.5 to +1 step. These figures come from the model's
search over forty balances and twenty offsets (``tests/test_model.py``).
The plate switches at the rising edge of cycle 0, while X is held by its
reset, so its own step never reaches a comparison.

Each comparison starts from the same comparator state whatever the last
decision was. The first stage integrates onto two ramp capacitors until
either ramp reaches a fixed level, between 0.65 V and 0.7 V at every corner.
The ramps are then frozen for the latch, and clamp cascodes hold the input
pair at its tracking point, so the hold node never sees how fast or which
way the latch resolved. The cycles of one polarity are given in the table
below.

=================== ===========================================================
Time in a polarity  Event
=================== ===========================================================
cycle 0 rise        Decision of the last comparison taken; X reset closes;
                    before polarity P the trim code steps and the half-step
                    plate joins Y, before polarity N the plate leaves Y
cycle 0 fall        X reset opens, comparator track closes
cycle 1 rise        Track opens
cycle 1 fall        Bottom plates to the end state
cycle 2 fall        Comparator strobe
=================== ===========================================================

A channel takes one start cycle, six cycles for each trim code visited and
four cycles for its final reset, so 6k + 11 cycles from its own start when
the search ends at code k, and at most 101. The final code is k or k - 1. The group of four calibrates one channel after
another and takes the sum of its channels' times, at most 404 cycles
(101 us at 4 MHz). The calibration times are given in the table below.

=============================================== ========== ============================
Case                                            Cycles     Run
=============================================== ========== ============================
Channel 0 from RST_N, nominal, tt, ss and ff    61.8,      channel bench, extracted
                                                55.8,      core, clean-clone sign-off
                                                61.8       run of 2026-12-23 (1408 s)
Channel 0 from RST_N, five seeds a corner       55.8 to    same run
                                                67.8
One channel from its start, search ending at 8  59         logic bench (RTL and gates
                                                           in Icarus)
One channel from its start, final code 15       101        logic bench
Group of four, every final code 15              404        from the channel figure
=============================================== ========== ============================

The calibration of channel 0 at tt is shown below.

.. figure:: calibration.png
   :width: 90%

   Calibration at tt: OUT, the trim code, RST_N and DONE (channel bench deck,
   extracted core, logic event-driven, ``make plots``).

3.3 Refresh
-----------

Charge leaks from the floating top plates and no write restores it. A
refresh (REFRESH high for one cycle with ADDR) repeats the final reset, with
every plate at VREFN and X and Y reset, and reloads the stored code in four
cycles, without recalibration. During those cycles OUT falls to the code-0
level and returns, so a refresh belongs in the readout's blanking time.

The refresh bench (``make refresh-run``, recorded in
``runs/refresh_ff.txt``) forces the trim code through TEST, writes code 2047,
refreshes it and holds it for 20 us, at ff with the extracted core and no
mismatch. Its figures are given in the table below. Test mode closes the
channel's bus switch, so during this refresh OUT also drives BUS and ATEST,
which it does not in normal operation, and the small overshoot on the return
comes from that load.

=============================================================== ============
Figure at ff, 85 C                                              Value
=============================================================== ============
Excursion of OUT during a refresh of code 2047                  0.782 V
                                                                (2047 LSB)
Duration, from the edge that takes REFRESH to OUT within 1 LSB  1240 ns
Overshoot of the return above the final level                   0.058 V
Held level after the refresh against before it                  +0.013 LSB
Drift of the held level over the 20 us after the refresh        -0.52 LSB/ms
Longest refresh interval, half the time to drift 1 LSB          955 us
=============================================================== ============

The interval carries a margin of two over the measured drift at the fast
corner and 85 C, where leakage is highest. The droop bench agrees with that
drift (0.052 LSB in 100 us at ff in the clean-clone sign-off run of
2026-12-23). A refresh takes four cycles and OUT is back within 1 LSB about
five cycles after REFRESH is taken.

3.4 Test mode
-------------

With TEST high the trim code of channel ADDR (taken when TEST rises) is
TRIM_FORCE, the stored trim codes and the search are frozen, BUS carries that
channel's output to ATEST, and code writes still reach the plates. While
TEST_CMP is also high the sequencer repeats both polarities on that channel
at the forced code and COMP_OUT shows each decision. Every change of a
channel's trim code, and the end of a comparison run, goes through the final
reset and a reload. A calibration interrupted by TEST restarts when TEST
falls. The tester's use of test mode is given in Section 6.

4 Electrical characteristics
============================

4.1 Channel
-----------

The figures below come from the whole sign-off run (``signoff run
signoff/padtrim.toml``) on a clean clone on 2026-12-23 (1408 s), which ended
in SIGNOFF PASS. The core is simulated from its drawn layout with the
capacitance that signoff extracts, and every other block from its schematic
with junction areas and estimated wire loads. The corners are tt (1.8 V,
27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 85 C,
resistors and capacitors low). Nominal runs have no mismatch, and the seeded ranges cover
signoff's five fixed mismatch samples at each corner.

=================================================== ================ ================ ================ ==================
Figure                                              tt               ss               ff               Limit
=================================================== ================ ================ ================ ==================
Carry DNL after trim, nominal, worst of six (LSB)   -0.11            -0.03            -0.20            within +/-1
Carry DNL after trim, five seeds (LSB)              -0.16 to +0.35   -0.10 to +0.42   -0.25 to +0.33   within +/-1
Endpoint INL at the measured codes, nominal (LSB)   +0.09            +0.11            +0.14            within +/-2
Calibration of channel 0 from RST_N (cycles)        55.8 to 67.8     55.8 to 67.8     61.8 to 67.8     at most 128
Final trim code, nominal and five seeds             7                7                7 or 8           1 to 14
Span at OUT, nominal (V)                            0.7838           0.7852           0.7822
LSB at OUT, nominal (uV)                            382.9            383.6            382.1
Full-scale settling into 5 pF, up / down (ns)       290 / 290        350 / 340        200 / 240        at most 1000
Full-scale overshoot, up and down (% of the step)   0                0                0
Slew rate of the step up, 20% to 80% (V/us)         7.3              6.5              8.0
Buffer phase margin, 5 pF (deg)                     86.0             93.2             77.6             at least 55
Buffer input range for X (V)                        0.054 to 0.809   0.051 to 0.723   0.093 to 0.892   0.17 to 0.62
Buffer input floor at 1.62 V (V)                                                      0.148            at most 0.17
Hold droop over 100 us (LSB)                                                          0.052            below 1
Power at 1 MS/s, logic as transistors (uW)          177.7                                              at most 400
Comparator noise at X, from .noise (uV rms)         32.2             26.0             42.9             at most 48.8
Comparator memory (mV)                              0.0013           0.0006           0.0009           at most 0.1
Comparator decision at 10 uV, from STROBE (ns)      43.8             76.8             28.8             at most 87.5
Output noise 10 Hz to 1 MHz, from .noise (uV rms)   126.5            122.6            134.9            below 150 (stretch)
=================================================== ================ ================ ================ ==================

The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis. The comparator memory is the difference of the held values
at the next track's opening after decisions 0.1 mV above and below the trip
point. The full-scale step at tt is shown below.

.. figure:: step.png
   :width: 90%

   Full-scale steps into 5 pF at tt (step bench, extracted core, ``make plots``).

The buffer's loop gain and phase with 5 pF at tt are shown below.

.. figure:: loop.png
   :width: 90%

   Loop gain and phase of the buffer with 5 pF at tt (loop bench, schematic,
   ``make plots``).

4.2 Linearity from the model
----------------------------

INL over all codes and DNL at every code come from the Python model, whose
parameters the block benches measure on the extracted core at the same
corner and seed (Section 7.4). The figures below come from the same
clean-clone sign-off run, with ten seeds a corner.

=================================================== ================ ================ ================ ==================
Figure                                              tt               ss               ff               Limit
=================================================== ================ ================ ================ ==================
INL over all 2048 codes after trim, nominal (LSB)   +0.12            +0.09            -0.16            within +/-2
INL over all 2048 codes after trim, seeds (LSB)     -0.30 to +0.23   -0.21 to +0.29   -0.33 to +0.25   within +/-2
DNL at every code after trim, nominal (LSB)         -0.13            -0.11            -0.18            within +/-0.5
                                                                                                       (stretch)
DNL at every code after trim, seeds (LSB)           -0.40 to +0.18   -0.33 to +0.24   -0.47 to -0.17   within +/-0.5
                                                                                                       (stretch)
Carry DNL before trim, seeds (LSB)                  -4.58 to -3.99   -4.46 to -3.88   -4.71 to -4.12
Balance trim code, seeds                            7.04 to 7.25     6.90 to 7.09     7.19 to 7.41
Final trim code of the search, seeds                7                7                7
Residual of the search, seeds (trim steps)          -0.25 to -0.04   -0.09 to +0.10   -0.41 to -0.19
Plate's shift of P's crossing, seeds (codes)        0.52 to 0.53     0.51             0.55 to 0.57
Trim step, seeds (LSB)                              0.443 to 0.453   0.453 to 0.478   0.433 to 0.440
Agreement with the transistors, seeds (LSB)         0.013 to 0.058   0.037 to 0.054   0.045 to 0.228   at most 0.5
Agreement, nominal, with calibration (LSB)          0.020            0.082            0.157            at most 0.5
Final trim code, channel / model, nominal           7 / 7            7 / 7            7 / 7
=================================================== ================ ================ ================ ==================

The DNL at every code meets its stretch limit at all 30 seeds, worst -0.47
LSB at the 1024 carry of ff seed 3. It missed at 5 seeds (-0.63 to +0.60
LSB) while the search took the ceiling of the balance (design failures,
Section 2). The seeds' balances lie between 6.90 and 7.41, all below the
rounding point at 7.5, so every seed ends at code 7 and its residual is
minus the balance's distance above 7: -0.41 to +0.10 step, -0.18 to +0.05
LSB, with a mean of -0.12 step. A set of balances within half a code does
not sample the uniform balance behind the expected spread (mean zero, 0.32
step rms, within +/-0.75 step, Section 3.2), and every seed's residual lies
inside that window. Sorted by the parity of their vote sums, 22 seeds had
15 votes and 8 had 14, both ending at code 7. The worst DNL is -0.47 LSB
among the odd sums and -0.24 LSB among the even ones, and in both groups it
sits at a carry where the upper units' mismatch adds to a residual of at
most 0.18 LSB, so the mismatch is the larger part of it.
The plate's shift in the model is 0.51 to 0.57 code, a little above the
core bench's 0.50 to 0.52 (nominal, extracted core), and the cause of that
difference has not been traced. The forced-code gap at ff (0.16 LSB nominal) has been near
that figure since the buffer's output stage was doubled, and its cause has
not been traced. The model's INL and DNL over all codes at tt, nominal,
before and after trim, are shown below.

.. figure:: linearity.png
   :width: 90%

   INL and DNL over all codes at tt, nominal, at trim code 0 and at the final
   code (model on the recorded agreement run at tt, extracted core, ``make
   plots``).

4.3 Comparator decision time
----------------------------

The logic strobes the comparator at the falling edge of cycle 2 and reads
its output at the next rising edge, 112.5 ns later at the shortest allowed
half-cycle. The decision bench (``bench/decision.sp``, schematic, nominal)
finds the comparator's trip point by bisection to 1 uV, then times decisions
from 10 mV down to 10 uV either side of it, from STROBE at VDD/2 to the
output at VDD/2. The worse side at each overdrive is given in the table
below (``runs/decision.txt``).

=========================================== ========== ========== ==========
Overdrive at BUS                            tt (ns)    ss (ns)    ff (ns)
=========================================== ========== ========== ==========
10 mV                                       41.3       71.7       27.2
1 mV                                        43.0       75.4       28.0
100 uV                                      43.4       76.3       28.4
10 uV                                       43.8       76.8       28.8
Regeneration, 30 uV to 10 uV (ns a decade)  0.39       0.50       0.38
=========================================== ========== ========== ==========

The time changes little with overdrive, because the first stage stops at a
fixed ramp level and the latch then regenerates from the frozen ramps at
about 0.5 ns a decade. The flow takes the decision 100 ns after the falling
edge: 76.8 ns at ss and 10 uV, the strobe output's 12.5 ns bound and a
10 ns margin for the drawn comparator's wiring and mismatch, which the
schematic run leaves out. The row comparator_decision holds the decision at
10 uV within 87.5 ns of the strobe at every corner, and the flow meets
timing on this arrival with 5.33 ns of setup slack on the path from the
comparator, now its worst path.

10 uV is the smallest overdrive stated. A decision that is not ready at the
read leaves the output latch holding the previous comparison's decision,
which the logic counts as this comparison's vote. In calibration each trim
code moves BUS by about 4 mV, so the comparison nearest each crossing has an
input spread evenly over one step, and it lies within 10 uV of the trip
point with a probability of 2 x 10 uV / 4 mV, 0.5%, at every corner. That
is a bound on a late decision: at ss the read leaves about 16 ns past the
decision at 10 uV, 32 decades of overdrive at 0.5 ns a decade (an
extrapolation, not simulated). Noise alone flips the same comparison far
more often, 1.0% to 1.7% of the time, from the comparator noise of 52 to
86 uV rms at BUS (twice the noise referred to X, noise bench). Either
changes one vote, which moves the final code by one step at most.

5 Layout
========

The core (array, switch row and top-plate resets) is drawn by coordinates in
one Magic script, ``layout/padtrim_core.tcl``, with the kit's device
generators. It is 209.3 um by 159.7 um, 0.033 mm2 (signoff's figure,
33,428 um2). The buffer, comparator, bus switches and logic are not drawn.

.. image:: padtrim_core_layout.png
   :width: 90%

The layout's matching is listed below.

- Unit MIMs on one pitch. Bits 6 to 10 are in common centroid about the
  upper block's centre. Bit 5, the lower bits, the termination and the
  bridge form a second common-centroid group, with the trim plates beside
  it. The half-step plate is at the end of the trim column farthest from
  the bridge, on a short line of its own away from the X strap. A ring of
  grounded dummies surrounds each group.
- X and Y straps run on met4, and every unit has one identical top-plate
  tab, so each bit sees the same wiring per unit. The calibration coupling
  row below the array measures what the routes still couple into the
  floating upper plates.
- The switch row below the array holds both resets, with a VSS cell between
  the two groups' switches. Every device is nfet_01v8, pfet_01v8,
  pfet_01v8_lvt or the MIM, and no kit standard cell is used.

The core's own configuration, ``signoff/padtrim_core.toml``, gives zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match of
564 devices and 27 ports against ``circuit/padtrim_core.spice``, and a
calibration coupling error of 0.0023 LSB (at most 0.1), in the clean-clone
sign-off run of 2026-12-23. The extraction reports no capacitance from the
half-step plate's net into X or bits 6 to 10.

6 Tester procedure
==================

The tester's procedure (``tester/procedure.py``) reads one channel in test
mode in two ways. Cycles count the rising CLK edges after RST_N rises, an
input change is applied at the falling edge before its cycle and a COMP_OUT
read samples at the falling edge after it.

6.1 Carry scan on COMP_OUT
--------------------------

TEST rises with ADDR and a forced trim code, and after 8 cycles TEST_CMP runs
the two polarities of the search at that code, polarity P with the
half-step plate on Y, so that it compares half a code up as in the search.
Each polarity is compared an
odd number of times (three by default), and each is judged by the majority
of its decisions, because a decision next to its crossing can flip with the
comparator's noise. The scan then steps TRIM_FORCE through the codes, with 8
cycles of reload between them. From the majorities the procedure takes the
final code as the search would: half the votes from code 0 up, saturated at
15, and no code where code 0 fails its self-test. A part passes when its
final code lies within one code of the model's, which the model's search at
seed 0 gives for the part's corner (7 for the recorded tt run).

6.2 ATEST windows
-----------------

The buffer's offset is not in the model, so ATEST is judged only on the
difference of two readings taken back to back after one refresh, where the
offset cancels. For each of the six carries the tester refreshes the
channel, writes the code below the carry, waits 8 cycles and averages ATEST
over 80 cycles (20 us), then writes the carry and reads it the same way. The
two readings lie 22.25 us apart and the hold from the refresh to the last
reading is 46.25 us. The scan is read at trim code 0 and at the part's own
final code. The timing is given in the table below.

============================= ============= =========
Step                          Cycles        Time
============================= ============= =========
Refresh and reload            8             2 us
Settling after a write        8             2 us
Average of one reading        80            20 us
Spacing of the two readings   89            22.25 us
Hold, refresh to last reading 185           46.25 us
============================= ============= =========

The expected difference is twice the change of X across the carry in the
model, at that trim code. Each tolerance is the sum of three parts:

- the model's spread over its ten seeds at tt, ss and ff about its own value,
  from the carry DNL before trim (-4.71 to -3.88 LSB) at trim code 0 and from
  the DNL at every code after trim (-0.47 to +0.24 LSB) within one code of
  the model's final code, both from the model bench with the half-step plate
  (``signoff sim signoff/padtrim.toml model --corner tt,ss,ff --samples 10``
  on 2026-12-23, extracted core);
- the droop over the hold, 0.024 LSB from the droop bench's 0.052 LSB in
  100 us at ff;
- four standard deviations of the output noise in one difference of two
  readings. The buffer's noise density falls nearly as 1/f up to 100 kHz,
  so the noise bench's spectrum at ff is passed through the filter of one
  difference, which keeps 0.413 of the 134.9 uV rms over 10 Hz to 1 MHz,
  223 uV in all.

At tt this gives windows of about -1.24 +/- 0.41 mV at trim code 0 and
+0.53 +/- 0.56 mV at trim code 8. The recorded forced-trim run of the channel
at tt (agreement bench, 140 ns averages of OUT standing in for the ATEST
readings) lies within 10 uV of the model in every window. The 20 us averages
of ATEST and the tester's own load on ATEST have not been simulated. The
buffer's output noise density at tt and ff, from which the share above is
taken, is shown below.

.. figure:: noise.png
   :width: 90%

   Output noise density of the buffer at tt and ff (noise bench, schematic,
   ``make plots``).

7 Verification
==============

7.1 Benches and faults
----------------------
The logic runs in two views. The logic bench and its reset test run the RTL
and the gate netlist in Icarus. In ngspice the power bench runs the gate
netlist as transistors, while the channel, step, droop, agreement, refresh
and late_ibias benches run the same gate netlist event-driven in Icarus
through d_cosim, with a kit buffer at transistor level on every port; the
transistor view of the logic takes over 30 minutes of CPU for the 45 us
channel run. The analog blocks are transistors and kit devices in every
bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - channel
     - Supply ramp, reset, calibration, then codes 0, 2047 and both sides of the six upper-bit carries
   * - step
     - Full-scale steps up and down after calibration: settling to 1 LSB, overshoot and slew rate
   * - loop
     - Buffer loop gain with 5 pF, and a DC sweep of the input range
   * - droop
     - Trim forced from reset, endpoints, then a code of 2000 held 100 us
   * - power
     - Full-scale writes at 1 MS/s with the logic as transistors
   * - noise
     - Comparator and buffer noise from .noise
   * - memory
     - Comparator behind the buffer, bus switch and switch loads as in calibration; trip point by bisection, then the held value after decisions 0.1 mV either side of it
   * - logic
     - Self-checking bench of four slices, and reset tests of RTL and gates
   * - refresh
     - Trim forced from reset, code 2047 held, refreshed and held 20 us: excursion, duration and drift (``make refresh-run``, recorded in ``runs/``)
   * - late_ibias
     - Start-up with IBIAS 9 us after RST_N (``make late-ibias``, recorded in ``runs/``)
   * - flow
     - The four slices through the OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate, routed; worst setup and hold slack and the violations of the routed block
   * - busswitch
     - On-resistance of the bus switch over the output range, and its off leakage
   * - decision
     - Comparator behind the bus switch and its loads, strobed through a kit buffer; trip point by bisection, then decision times from 10 mV to 10 uV either side of it (Section 4.3)
   * - model
     - Block decks of the array, the comparator's offset and its noise at the run's corner and seed, then the model (Section 7.4)
   * - agreement
     - The same block decks and one channel run with the trim forced through TEST; the nominal run also calibrates (Section 7.4)
   * - core, comparator
     - Block benches used while designing, with no row of their own
   * - coupling
     - Calibration coupling error of the extracted core (core's configuration)

Each planted fault in ``tests/faults/`` is a patch that signoff applies to a
copy of the project, and the row it names must then fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it plants
     - Row that fails
   * - miller_to_ground
     - Miller capacitor of the buffer returned to VSS
     - phase_margin
   * - vote_sense
     - Polarity vote counted with the wrong sense
     - logic_bench
   * - comparator_no_stop
     - Stop detector of the comparator tied off, so the first stage integrates to the end of the strobe
     - comparator_resolution
   * - missing_top_plate_via
     - Top plates of one upper column without their via to X
     - lvs of the core's configuration
   * - lower_bits_swapped
     - Bits 0 and 3 swapped at their switches, in the core's schematic and in the layout script, so that LVS still matches and the extracted core carries the swap
     - inl_model

The comparator_no_stop fault leaves comparator_memory without a value at tt
and ff rather than over its limit, and signoff counts a row without a value
as an error, not as a caught fault, so the fault names comparator_resolution,
which the same memory bench prints.

7.2 Simulation time
-------------------

CI runs both configurations side by side on 8 cores. signoff starts the runs
of ``signoff/padtrim.toml`` in the order of the rows, eight at a time: the
locked rows first (the flow, the logic, droop and power, then the 18 channel
runs, the step, loop and noise runs, the agreement's seeded runs and the
model's seeded runs), then the configuration's own rows (the nominal
agreement and model runs, the buffer's low-supply crossing and the memory
runs), and last the planted faults. The table gives the CPU time of one
``signoff sim signoff/padtrim.toml BENCH --corner tt --samples 0`` run alone
on the 8-core machine (the command's user time, which also holds signoff's
set-up and, for the channel benches, the core's extraction), measured on
2026-12-22 and, for the memory, model, agreement and flow benches, on
2026-12-23. The model and agreement benches run their block decks side by
side, so their CPU time exceeds their wall time alone (15 s for the model,
227 s for the nominal agreement), and the flow runs on two threads (185 s
alone). The last column gives the wall time of each run inside the 1949 s
clean-clone CI run of 2026-12-23, among up to eight at a time, from
signoff's run folders (first to last file of each run folder). The budgets
are those of the padtrim architecture, Section 5.1.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Alone (CPU s)
     - Budget (CPU min)
     - In CI (s each)
   * - flow
     - 1
     - 269
     - 10, with the logic bench
     - 238
   * - channel
     - 18
     - 205
     - 4
     - 298 to 398
   * - step
     - 3
     - 178
     - 3
     - 290 to 350
   * - droop
     - 1
     - 232
     - 10
     - 430
   * - power
     - 1
     - 108
     - 8
     - 128
   * - loop
     - 4, and 3 for its fault
     - 8
     - 1
     - 1 to 6
   * - noise
     - 3
     - 8
     - 1
     - 9 to 10
   * - memory
     - 3, and 3 for its fault
     - 34
     - 1
     - 41 to 54, fault 78 in all
   * - model
     - 33, and 30 for its fault
     - 31
     - 1
     - 20 to 64, fault 12 to 27
   * - agreement, seeded
     - 9
     - 96
     - 3
     - 142 to 209
   * - agreement, nominal
     - 3
     - 260
     - 5.5
     - 305 to 323
   * - decision
     - 3
     - 42 to 45
     - 1
     - 41 to 44, in the 1408 s run

The machine's speed varied during the day. Earlier runs alone of the same
benches took 57 CPU s for the model and 426 for the nominal agreement, which
is over its budget of 330, and the nominal agreement's channel deck, run
alone with ngspice, took 386 s then and 232 s later. That deck takes 36,000
Newton iterations for the forced levels to 23.5 us and 60,000 for the
calibration that follows (15.4 us to DONE).

In the 1949 s run the runs of ``signoff/padtrim.toml`` took 12,098 s
together, 202 minutes, and the configuration's spec runs ended at 1661 s
with its faults 281 s after them. The clean-clone run of 2026-12-23 with the
half-step plate and the decision bench took 1408 s in all, within the
30-minute aim: its spec runs took 1133 s and its four planted faults 268 s,
and the core's configuration ran beside them. The two runs before it, on
the benches and circuits before the plate, took 1783 and 1843 s. Why this
run was shorter has not been traced. The settings behind each bench's
time are given in its deck: Newton at reltol 1e-5 and KLU in the channel,
step, droop, agreement and refresh benches, reltol 1e-3 in the power bench,
steps of at most 0.5 ns in the noise bench's timing run, and the nine
bisection runs of the memory and offset decks.

7.3 Range crossings
-------------------

``make crossings`` runs each block's shortest bench (core, loop, noise,
memory, busswitch) once, outside CI, at seven crossings of process, supply,
temperature and passives, and writes ``runs/crossings.txt`` (generated, and it
says so). The recorded crossings were run before the core had its half-step
plate and have not been run again since. Every row holds at all seven; the core bench ran on the extracted
core, the others on their schematics. The one
crossing where a block fell short, the buffer's input floor at ff, 85 C and
1.62 V, was mended (Section 4.1; it is among the design failures) and is kept as
the row input_floor_low_supply of the channel's configuration.

7.4 Model and agreement
-----------------------

``model/padtrim_model.py`` solves the charge on X and Y for every code: each
bit of the upper array (bits 5 to 10 on X), the lower array and the
termination (on Y), the bridge, Cp,X and Cp,Y, and the trim bank on Y as a
table of what each of the 16 trim codes adds, since the trim nets couple to
one another and a code adds less than the sum of its bits (see the design
failures). In calibration bits 6 to 10 float, so X holds bit 5,
the bridge, its own calibration parasitic and the charge that the moving
plates couple into the floating bits. The search runs as the logic does: at
each trim code from 0 up polarity P, with the half-step plate added to Y,
then N without it; a vote is a low decision in P or a high one in N; code 0 is a self-test where both must vote, with up to three
restarts; the final code is the vote count halved and saturated at 15, and 0
or 15 is a failure. Every comparison adds the comparator's offset and a
noise draw from a fixed seed; the comparator's noise figure already holds the
kT/C of its hold capacitor, and the reset of X before a comparison is held
with the level, so it cancels. After the search the kT/C of the final reset
moves every level alike, and the droop of each level over a stated hold
(100 us) follows from the leakage of X and Y to first order. The model
reports INL over all 2048 codes and DNL at every code, and the six carries,
before trim (code 0) and after it, with the balance code, the plate's step
in codes, the vote count and the residual of the search (final code less
balance, in steps and in LSB).

The model bench (``python3 -m measure.model``, ``make sim-model``) runs three
block decks side by side, one ngspice process each, in its run folder, at
the run's corner and seed, with the core as extracted:

- ``bench/array.sp``: one channel with DC controls, VREFP carrying 1 V of AC
  at 100 kHz and X and Y held through 1 GOhm. Each bit, the termination and
  every trim code are switched in turn, and the half-step plate at trim
  code 8; two charge probes give the
  capacitance matrix of X and Y, and from it the bridge and the two totals;
  the calibration state gives X's capacitance with bits 6 to 10 floating and
  the coupling. An operating point with X held at 0.2 V and at 0.6 V gives
  the leakage.
- ``bench/offset.sp``: the comparator alone behind 5 kOhm and 100 fF on BUS
  with a kit inverter as its load, one comparison a run, bisecting the BUS
  step over +/-8 mV in nine runs to a 31 uV bracket.
- ``bench/noise.sp``: the comparator's noise from .noise (an estimate, as in
  Section 4.1).

The agreement bench (``python3 -m measure.agreement``, ``make sim-agreement``)
runs the same block decks beside one channel run (``bench/agreement.sp``) in
which TEST forces the trim code: at trim code 8 the levels of codes 0, 1, 2,
4, 8, 16 and the six carry pairs give the bit weights, then the six carry
pairs at trim codes 0 and 8. The model takes the block benches' bridge, Cp,X,
Cp,Y, trim table and coupling, with the run's own weights in place of the
unit values, and predicts the carries at both trim codes; the gap is the
largest difference from the measured carries. The nominal run
(``bench/agreement_calibrate.sp``) also predicts the carries from the block
benches' unit values alone, then lets TEST fall so that the channel
calibrates, while the model runs its search on the same parameters; the gap
is then the largest of the forced-code gaps and the difference of the two
final codes times the trim step. The seeded rows (model_agreement, three
seeds; inl_model, ten seeds) run no nominal sample, so the configuration
adds model_agreement_nominal and inl_model_nominal with the same limits, and
dnl_model_nominal as a stretch row.

``tests/test_agreement_recorded.py`` feeds the agreement's computation one
recorded nominal run at tt on the core with the half-step plate
(``tests/cases/agreement_tt/``: the block decks' and the channel's printed
values, taken from ``signoff sim signoff/padtrim.toml agreement --corner tt``
on 2026-12-23). The channel and the model both end calibration at trim code
7 and the run agrees within 0.02 LSB. A model with the bridge 2% large gives
0.69 LSB and fails the row. A model with Cp,Y left out gives a gap of 0.49
LSB, below the 0.5 LSB that the test asks for, so that case stands as a
listed miss (an expected failure that does not fail CI): the extracted
core's Cp,Y is 49 fF, so leaving it out moves the carries by under 0.5 LSB.

The planted fault ``lower_bits_swapped`` swaps bits 0 and 3 at their switches.
On a copy at tt it gave an INL of -7.2 LSB and a DNL of -14 LSB after trim,
and in CI it fails inl_model (Section 7.1).

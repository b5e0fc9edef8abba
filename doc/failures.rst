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

Short reset on the drawn column
===============================

reset_fast puts a 0.5 ns RST_N pulse 0.2 ns after SAE in a read and another inside a write, and
asks for Q0 at 0 from 0.3 ns after each pulse ends at the pin. With column 0 extracted and the
column wire estimates from the drawing, Q0 stayed at 1.64 V after both pulses at sf, -40 C,
1.62 V (reset_fast, /work/runs/v_reset_sf).

The inner nodes (a copy of the bench that saves them, /work/runs/resetp_sf, extracted) showed
two causes. RSTB now carries about 90 fF of drawn wire over the other columns besides the output
latches, so from the control block's buf_4 it reached column 0 late and with a slow rise, and
its low part lasted only about 0.3 ns. In that time the output latch's 0.42 um pull-ups could not
raise HOLD_N, which carries 8 fF of drawn wire, so the latch never cleared. Once it did clear,
the amplifier still held its decision when RSTB returned, because its latch nodes (12 fF of
wire) came back through 0.42 um reset devices, and the latch set again from OUTB.

Fix, each step run again with the same copy of the bench:

.. list-table::
   :header-rows: 1

   * - change
     - corner
     - Q0 after the read's pulse
     - run
   * - HOLD_N pull-ups 1.26 um, reset inverter 0.84 um
     - sf
     - 0.695 V
     - /work/runs/v2_reset_sf (reset_fast itself)
   * - amplifier reset devices 1.26 um (latch) and 0.84 um (sides), SAE driver 24 and 16 um
     - sf
     - 0.645 V
     - /work/runs/resetp2_sf
   * - RSTB from a buf_8
     - sf
     - 0.016 V
     - /work/runs/resetp3_sf
   * - the same
     - ss
     - 0.360 V
     - /work/runs/resetp_ss
   * - Q pull-down 1.26 um
     - ss
     - 0.002 V
     - /work/runs/resetp4_ss

A buf_16 for RSTB also cleared Q at ss, but its input loaded the RST_N pin enough to delay the
bench's own pulse past the point where the bench places it, so the buf_8 stays.

A short reset inside an access let Q read the word again
========================================================

A reset must leave Q at 0 until the next read, whatever its width. The timing block raises SAE
on a read when RBL is low, precharge is off and READ_OK (no write, no reset) is high, and the
output latches take their reset from RSTB, the control block's buffered copy of RST_N.

The reset_fast bench (one-column slice, fast mode, 50 MHz, 1.62 V) pulses RST_N low for 0.5 ns
at two places: 0.2 ns after SAE rises in a read of a word that holds 1, and 0.1 ns into WEP of a
write of 1 into that word. With the timing block as it was, the bench failed at both corners
that were run (schematic, ``signoff sim`` of the same deck with the earlier ``cells/timing.sp``):

.. list-table::
   :header-rows: 1

   * - corner
     - Q0 after the read pulse
     - SAE after the read pulse
     - SAE after the write pulse
     - reset_errors
   * - tt, 27 C
     - 0.001 V
     - 0.001 V
     - 1.66 V
     - 1
   * - ss, -40 C
     - 1.62 V
     - 0.36 V
     - 1.64 V
     - 3

A copy of the ss run that saved the timing and column nodes showed two causes.

In the write, reset clears WE in the control block, so READ_OK rises again when RSTB returns.
RBL is still low at that point and precharge waits for the replica wordline to fall, so SAE fires
on the write's bitlines. Q0 stayed at 0 only because the reset had also cleared DIN and the write
driver had pulled both bitlines low. With a bitline pair that the write had left split, Q0 would
read the word, which is what the design review expected for the read.

In the read, SAE came back only to 0.36 V, but it had fallen too late. Reset reached SAE through
five stages (RST, READ_OK, SAE1_N, SAE2, SAE3_N), about 0.5 ns after RSTB fell at ss, and the
sense amplifier needs about 0.3 ns more to let OUTB go high. RSTB was high again before that,
so the output latch set again from the decision that the amplifier still held.

Fix (``cells/timing.sp``): a read-armed latch gates SAE. It is set when ACC rises while RWL_LOW
is still high, which happens only at the start of an access, and only reset clears it. RWL_LOW
returns only after ACC has fallen, so once a reset has cleared the latch it stays clear for the
rest of that access, and SAE2 is held low through it. RST_N also cuts SAE directly at the SAE3_N
stage, two stages from the block's RST_N input, so SAE is down early in the pulse. After the fix
reset_fast passes at all five corners (the records of commit 1a835fc, Short reset pulses).

The extra gates cost the normal access a little time. In the timing block bench, SAE rises 23 ps
later in fast mode (1.439 ns from GCLK) and 31 ps later in low-voltage mode at tt, 1.8 V, and 85
ps and 119 ps later at ss, -40 C, 1.4 V. WLEN rising and the address margin do not move, and WEP
rises at most 18 ps later.

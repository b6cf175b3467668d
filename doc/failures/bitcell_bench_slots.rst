Bit-cell bench at the long CK pulses of the crossings
=====================================================

The block crossings (``make march_crossings``) run ``benches/blocks/bitcell.sp`` with the CK pulse
and WEP wait that the timing block makes at each crossing. A pulse longer than the deck's 5 ns
slot broke the bench in four ways. None of them was a fault of the cell.

ss, 125 C, 1.4 V: no CK edges
-----------------------------

The timing block's pulse there is 5.8 ns, so the crossing script widens the slot to 10 ns. The
strike-free pass still stopped at 20 ns, before the second and third CK pulses, and its
measurements of the write and read edges failed (``measure tck50 when(WHEN) : out of interval``).
The edges stayed at zero, so every strike landed 0.1 ns or one period after time zero, before
either write. That run (build/march/crossings_void_ss_hot_1v4) reported 16 bits lost, all
from strikes on a cell that had not been written yet.

Fix: the strike-free pass runs over four slots of the deck's own slot length, and a run whose
pass finds no write or read edge stops with an error. The crossing script no longer rewrites
the pass length.

ff, 125 C, 1.4 V: DIN turns inside the first write
--------------------------------------------------

The pulse there is 4.16 ns, which the old rule (pulse plus 0.6 ns under the slot) kept in a 5 ns
slot. DIN turns 1 ns before the second slot, at 9.0 ns, while the first write's CK pulse lasted
until 9.41 ns. A strike-free pass that saved Q and QB (build/cross/debug_ffhot) showed the cell
written back to the new data at 9.43 ns. The second write then did not flip it, and the
flip-time measurement failed (``measure tflip when(WHEN) : out of interval``). Its strikes
followed a write that did not flip the cell.

Fix: the crossing script moves to a 10 ns slot unless the pulse ends 1.55 ns before the next
slot (0.3 ns ahead of the DIN edge), and the deck refuses a slot that leaves less.

One-period strikes stepped over
-------------------------------

The EXP strike sources set no breakpoint at their start. In a quiet hold the solver ran at the
20 ps step limit and stepped across the onset, so the level read 10 ps before the strike was
interpolated across it (Q at 0.89 VDD at the ff crossings, where the strike-free run holds VDD).
Fix: a PWL source with a corner at the strike time puts a time point on the onset.

End state taken inside the read
-------------------------------

A strike after the write ran for 8 ns. With 10 ns slots that ended inside the read's CK pulse,
where both nodes of each section sit at their access level, and the section check (low node
below high node) passed by 70 uV at ss, 125 C, 1.4 V. Fix: a strike after the write now runs
until 8 ns after the read's CK falls, like the other cases, and each section's nodes must end at
least 50 mV apart in the pattern of the stored bit.

Offset search left the amplifier too little time to reset
=========================================================

The offset search that came over from the probe amplifier fired SAE every 4.5 ns, 3 ns high
and 1.5 ns low. On column 0's own amplifier (sample 1, ss, -40 C, 1.4 V, extracted column) the
node that had fallen in the last decision had only come back to 1.26 V through its 0.42 um
reset device when SAE rose again, and OUTB stood at 0.55 V. Every search pulse therefore started
from the last decision, and both searches ran to within 20 mV of the end of their range (a debug
copy of the deck with saved amplifier nodes, not kept). Between reads SAE stays low for most of
a cycle, about 27 ns in the low-voltage bench's 30 ns cycles.

Fix: the search fires SAE every 9 ns, so it stays low for 5.8 ns and the amplifier resets
fully, about 2 ns after SAE falls at this corner. The earlier reading that the probe's offset
moved by 20 mV between SAE periods of 4.5 ns and 40 ns (batstore records, Mismatch benches with
a measured amplifier offset) was taken with the same 1.5 ns reset, so it was probably this
effect and not the amplifier's own history.

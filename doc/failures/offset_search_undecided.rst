Offset search stopped on an undecided amplifier
===============================================

Column 0's own sense amplifier, searched after the pattern of mismatch_lv on sample 1 (ss,
-40 C, 1.4 V, extracted column), gave offsets of 0.13 mV for a one and -0.12 mV for a zero. Its
first search pulse, on a split of zero, never decided: LATCH and LATCHB fell together to about
0.7 V and were still at 0.69 V and 0.59 V when SAE fell 3 ns later, so OUT and OUTB both stayed
high. At this corner the supply is little more than the NMOS and PMOS thresholds together, and
the cross-coupled pair has almost no gain with both nodes near mid-rail. The search moved its
split by the step times the decision, which was zero, so every later pulse saw the same split
and stayed undecided too (/work/runs/hC/dev/A_dbg, plain ngspice on a copy of the run deck).

Fix: a pulse that leaves OUT and OUTB both high counts as a wrong decision, because in a read it
leaves the output latch at its old value. Each search then asks for a larger split until the
amplifier decides within the 3 ns pulse, so the offsets are the splits that it needs to read
each value in time. On sample 1 they are 11.1 mV for a one and 18.0 mV for a zero
(/work/runs/hC/dev/G1). About 29 mV between the two searches is the range that the amplifier
cannot resolve within the pulse, not mismatch, and the margin subtracts it. Its threshold, the
middle of that range, sits 3.5 mV from zero.

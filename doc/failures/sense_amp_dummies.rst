Input pair dummies that LVS kept, and dummies that loaded one side
==================================================================

The sense amplifier's input pair (two fingers of 1 um a side) was first drawn as one ABBA chain
with a dummy at each end, its gate on VSS and both ends on the chain's outer node SIDEB. LVS
drops a dummy only when its gate, source and drain are on one net, so it counted one device more
than the schematic.

Tying those dummies' gates to SIDEB as well would have matched, but in an ABBA chain both ends
are the same drain node, so both dummies would have loaded SIDEB and none loaded SIDE. An
imbalance between the pair's drains is an offset of the latch.

The pair is now drawn as two chains, A B and B A, which keep it common-centroid. Each chain ends
in one dummy on SIDE and one on SIDEB, each with every terminal on that node, so both nodes carry
two dummies and LVS drops all four.

Address margin under its target at ff, -40 C, 1.98 V
====================================================

WLEN must rise at least 150 ps after the last predecoded address line settles at ff, 1.98 V
(finding 7 of the design review). The timing block bench (``benches/blocks/timing.sp``) at the
crossing ff, -40 C, 1.98 V gave 148.2 ps (schematic, build/cross/timing/ff_cold_1v98). The same
bench gave 198 ps at tt, 1.8 V and 463 ps at ss, -40 C, 1.4 V (doc/records.rst) and 377 ps at
ss, 125 C, 1.4 V (build/cross/timing/ss_hot_1v4). Every access still decoded its own row
(access_errors 0), so the address does settle first, with 1.8 ps less margin than the design asked for.

Cause: the margin is the difference of two gate-delay paths that both speed up at the fast and
cold corner, the address flop and predecoder on one side and the flop copy, latch copies and
inverter chain of the WLEN delay on the other. It shrinks roughly in proportion to the gate delay
and is smallest where the gates are fastest, and ff at -40 C is faster than ff at 125 C.

Proposed fix, not made: lengthen the WLEN delay chain by one inverter pair of the chain's own
size (estimated at 30 ps at ff, -40 C, 1.98 V and 100 ps at ss, 1.4 V). Read access has several
nanoseconds of margin in both modes, so the cost is small. The bench should then be rerun at this
crossing, at tt and at ss, -40 C, 1.4 V. The 150 ps target is the design's own and no row of the
specification depends on it.

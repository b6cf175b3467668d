Strike benches too slow for CI
==============================

The first strike pattern (53 cycles, 35 strikes on a four-row slice) never finished a run: its
first four cycles alone took 430 CPU-s at tt, 1.62 V. Each strike added about 85 CPU-s of Newton
iterations (14,432 iterations over 905 points with two strikes against 2,886 over 756 without).
The strike source switched with a comparator (a B source stepping from 0 to 1), and the bench's
trigger latches closed in 1 ps. Both are discontinuities that the solver met with many rejected
steps.

Fix so far: the strike source starts from a steep tanh step and the trigger latches close in
10 ps, which brought a strike down to about 8 to 13 CPU-s. The CI pattern covers the
specification's binding cases (Q, QB, QP and QNB in both states, struck 0.1 ns and one period
after CK falls, plus CK, CKB and a strike during a read) in 24 cycles, and took 530 CPU-s at tt,
1.62 V. The 35-case pattern is kept for a run outside CI. Still open, and listed in
signoff/pending: in low-voltage mode the 100 ns cycles take too long at a 100 ps step, and a
400 ps step stopped on a timestep too small as a strike began; the post's onset check reads the
strike start 16 to 60 ps early, because the solver's points are 20 to 100 ps apart where the
current starts.

Second round. Profiling the first 60 ns of the strike bench at tt, 1.62 V showed that the B
sources that summed the strike currents into three saved lanes tripled the Newton iterations even
with every strike idle (9,298 iterations over 722 points, against 2,943 over 702 without them).
They are gone: the bench saves each strike's 0 V source current instead. The strikes now start
from PULSE steps that the deck places on solver breakpoints, and the slice keeps column 0 in full
with the other columns as lumped device loads (1.45 GB against 3.3 GB). The 48-cycle pattern
then took 450 s at tt, 1.62 V, strike-free prefix pass included (run folder
build/lead/seu_fast_tt, schematic). Still open: the low-voltage bench did not finish in its
5 minutes, and strikes scheduled from the prefix pass start up to 113 ps from their own CK edge,
because the CK delays of a row differ from one cycle to the next by that much at a 1 ns maximum
step. A strike-free pass over the whole run, or a smaller step around the edges, is the next try.

Third round. Neither of those was needed. The struck run now pauses (ngspice ``stop when``) as
the struck cycle's own CK crosses its reference level, measures that crossing and moves the
strike's trigger there with ``alter``. A PWL source registers its next corner only when the
solver passes its previous one, so each trigger carries a comb of corners every 25 ps across
1 ns (4 ns in low-voltage mode) around the start that the prefix pass predicts, and the first
comb corner after the pause puts the moved step on a breakpoint. The worst onset error fell to
1.07 ps at ss, -40 C, 1.62 V (run folder build/seu/fast_ss, schematic, 620 s, 1.4 GB).

The low-voltage bench is still too slow, for another reason. Its operating point falls back on
source stepping and leaves column 0's cells with mixed nodes (Q2 and QB2 both high in one cell),
and the transient then spent about 35 Newton iterations a point over the first 115 ns, 583 s for
the first three periods (build/seu/lvprobe, a copy of the deck cut to 300 ns), against about 6 a
point in fast mode. A ``.nodeset`` of a stored zero on every cell of column 0 made it worse: gmin
and source stepping then both failed, in fast and in low-voltage mode, so it was taken out. This
stays open in signoff/pending.

One strike in 115 still missed its breakpoint in the CI run: at fs, the strike 0.1 ns after row
2's read started 11.4 ps before its reference, taken over a 12 ps solver step, and the post
refused the run. The pause fell 0.3 ps before a comb corner, and the corner that should have
carried the moved step was not kept as a breakpoint. This stays open in signoff/pending.

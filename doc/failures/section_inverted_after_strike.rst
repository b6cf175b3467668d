A core strike can leave a section inverted
==========================================

seu_fast at tt, 1.62 V (CI pattern, schematic, 24-transistor cell) lost no bit, but after the
strike on QB of row 1, 0.1 ns after a read, that row's n-section held the pattern of the other
state (QN 1.25 V, QNB 0.23 V) and Q sat at 1.54 V instead of 1.62 V. The core held, because each
state-redundant device is weaker than the core device it opposes, but until the row's next access
the cell had lost its second line of defence and drew a small static current.

The cause was the single set device. A struck core node swung to -0.7 V or VDD + 0.7 V gave that
device about 2.3 V of gate drive against the section latch's threshold's worth, so no sizing
could close the ratio.

Fix: each set path is a stack of two devices gated by the two core nodes that hold the same value
(Q and Q2, or QB and QB2), each at half the old length, and the replica section devices of the
timing block follow. A strike on one core node can no longer open a set path, while an access
still sets both sections because the two gates agree then. The single-cell bench left no section
inverted after 48 strikes at each of tt 1.8 V, ss -40 C 1.4 V and ff 125 C 1.98 V (the records of commit 1a835fc,
Set stacks against section inversion). The strike benches of the macro have not been rerun with
the stacked cell yet.

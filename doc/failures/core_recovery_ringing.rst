Core recovery read through trapezoidal ringing
==============================================

When the strike decks were made cheaper, the worst core recovery moved by more than the other
figures: at ss, 1.4 V it read 2.03 ns on the old deck and 1.70 to 1.82 ns on the new ones, and
single struck nodes moved by up to 0.45 ns between runs whose node levels before the strike
agreed within 3 mV. Row 0's Q, struck one period after its write, read 1.39, 1.81, 1.82 and
1.38 ns in four such runs.

Cause: the trapezoidal rule rings on the struck node while it climbs back from about -1.1 V. In
the bypass run the saved points of that node went -0.35, -0.95, +1.76 and +0.49 V on successive
time points, 0.65 to 1.0 ns after the strike. The post takes the recovery at the last exit from
the band within 10% of VDD, so the figure moves with the point where the ringing dies out, and
that point moves with the step sequence. It is a property of the integration, not of the cell.
At fast sf a cut-down run of the first strike with reltol 1e-4 gave 1.487 ns on the new deck and
1.495 ns on the old one, where the default tolerance had given 1.35 and 1.57 ns. At ss, 1.4 V a
run cut after 26 periods with reltol 1e-4 read 1.80 ns for row 0's Q struck 0.1 ns after its
write and 1.81 ns for row 3's QB, where the default tolerance reads 1.42 to 1.79 ns, so the
default figure can read low by up to 0.4 ns in low-voltage mode.

Fix: none in the benches yet. After the CI run of commit d07d80f two trials of seu_lv at ss,
1.4 V changed only the integration (``signoff sim`` of clones with ``xmu=0.4`` or
``method=gear`` added to the deck's bypass option, /work/runs/me/trial_xmu and trial_gear,
schematic). Both lost no bit and landed every strike. The damped trapezoidal rule (``xmu=0.4``)
took 498 s of analysis, no more than the plain rule, removed the ringing from row 0's Q, and
read row 0's Q and row 3's QB struck 0.1 ns after their writes at 1.84 and 1.86 ns, within
0.05 ns of the reltol 1e-4 run; its worst core recovery was 2.11 ns. Gear took 699 s and read
every core node 0.1 to 0.5 ns shorter than either (1.27 and 1.28 ns for the same two). The
damped rule is the candidate for the strike decks, with a CI run of its own. Until then, core_recovery_ns is held to 0.25 ns in fast mode
and 0.5 ns in low-voltage mode when a bench changes, and it gates nothing: the recovery rows are
set by the section nodes, which stay out of band for their whole window. The bit-loss, landing,
onset and CK-bump figures did not move.

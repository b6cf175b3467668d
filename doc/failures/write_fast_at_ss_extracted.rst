Fast-mode write ratio missed at ss on the extracted column
==========================================================

With column 0 taken from the drawn column's extraction, two samples of the fast-mode write
(``signoff sim benches/mismatch_fast_signoff.toml mismatch_fast --corner ss --samples 2 -j 2``,
ss, -40 C, 1.62 V, /work/runs/hC/fast2) gave write ratios of 0.745 and 0.778 against the 0.7
limit. On the schematic column the same corner read 0.599 at worst over 40 samples, so the miss,
which was at sf alone, now reaches ss too.

The cause has not been traced. The two runs differ from the schematic runs in the column (its
wiring, 83 and 89 fF on the bitlines, and its drawn devices) and in every device's draw, since
the probe amplifier no longer stands ahead of the slice. Not fixed; the row is a make target
outside CI.

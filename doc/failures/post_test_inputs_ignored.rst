Strike post tests passed on missing files
=========================================

The strike post's tests for a garbled file, a short file and a file without a strike column
named inputs under tests/cases/ with the .dat suffix, which .gitignore keeps out of the
repository. The files never existed in a clone, so each test passed because the post failed on a
missing file, which the separate missing-file test already covers.

Fix: the test now writes a good waveform file from its synthetic pattern, checks that it passes,
and makes the garbled, short and strike-less copies from it in its own work folder.

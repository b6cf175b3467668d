Mismatch post tests passed on missing files
===========================================

The mismatch post's tests for a garbled value and a short row named waveform files under
tests/cases/ with the .dat suffix, which .gitignore keeps out of the repository, so they never
existed in a clone. The three bad-input cases also handed the post an offset file under a name
that the synthetic writer never uses. Each case passed because the post failed on a missing
file, whatever the waveform file held.

Fix: the test makes the garbled and short copies from its own synthetic run, passes the offset
file that belongs to it, and checks that the post names the fault it was given.

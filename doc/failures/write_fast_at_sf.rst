Fast-mode write ratio missed at sf
==================================

The 40-sample mismatch run of the fast-mode write (``signoff sim
benches/mismatch_fast_signoff.toml mismatch_fast -j 2``, schematic, -40 C, 1.62 V) met the 0.7
limit at ss and missed it at sf.

.. list-table::
   :header-rows: 1

   * - corner
     - worst flip over pulse
     - mean
     - sigma
     - samples over 0.7
   * - ss
     - 0.599
     - 0.558
     - 0.022
     - 0 of 40
   * - sf
     - 0.754
     - 0.687
     - 0.036
     - 19 of 40

At sf the mean alone sits within 0.013 of the limit, so this is a miss of the nominal design and
not of a few outlying draws. The cause has not been traced in a waveform yet. The likely one is
that the write pulse (the WLEN high time that the replica bitline makes, set by ``write_cap_w``
in the timing block) was tuned at ss, -40 C, 1.62 V, where the slow PMOS help the write. At sf
the fast PMOS of the cell's core hold the old high node up against slow NMOS access devices and
a slow write-driver pull-down, so the flip grows more than the pulse does. The flip time also
includes the WEP wait, which waits for a copy of the n-section node and is slower with slow NMOS.

Proposed fix, not made: tune ``write_cap_w`` at sf, -40 C, 1.62 V instead of ss, for a pulse
long enough that the sf mean sits near 0.55 (about 25% longer), then rerun this bench at ss and
sf and macro_fast at every corner, since the longer write pulse shortens the fast mode's idle
time within its 20 ns period. The row stays open in the pending list until then.

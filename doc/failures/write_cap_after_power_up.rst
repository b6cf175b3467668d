Short first write after power-up
================================

On the mismatch slice in fast mode at sf, -40 C, 1.62 V, the first write of the pattern had a
wordline pulse of 1.9 ns where the second had 2.4 ns, and a wider write capacitor lengthened
only the second (/work/runs/mmf_sf_new against /work/runs/mmf_sf_cap50, 40 and 50 um). With the
timing block's nodes saved (/work/runs/mmf_probe) the write capacitor's node RBL_WR stood at
0.98 V at the operating point and had reached only 1.28 V by the first write, 22 ns later. Its
hold device was a 0.42 um PMOS, and at the operating point its gate WE sat at mid-supply. When
the switch closed, the capacitor took charge from RBL before the wordline rose and then added
too little to the discharge, so the first write after power-up ended early. The low-voltage
capacitor's hold device was the same size and would do the same on the first low-voltage access
after power-up in fast mode.

Fix: both hold devices are 4 um, so each capacitor is at VDD a few nanoseconds after power-up
or after its switch opens.

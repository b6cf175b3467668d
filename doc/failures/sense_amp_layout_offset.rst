Drawn sense amplifier reads zero too easily
===========================================

Measured on column 0's own amplifier after the pattern of mismatch_lv (ss, -40 C, 1.4 V, six
samples, /work/runs/hC/after6b), the threshold of the drawn amplifier, the middle of its
offsets for a one and for a zero, lay between -2.6 mV and 130.8 mV, 68.3 mV on average. BL must
therefore be about 68 mV above BLB before the amplifier reads a one. The schematic amplifier of
the earlier probe, of the same sizes, averaged -6.5 mV over six other draws
(/work/runs/hC/before6).

The cause is the wiring of the drawn tile. The extraction gives the amplifier's inner nodes
unequal capacitance: SIDEB 8.9 fF against 7.1 fF on SIDE, and LATCHB 12.7 fF against 11.6 fF on
LATCH. SAE couples 1.37 fF into SIDEB and 0.93 fF into LATCHB but less into their partners,
SIDE couples 1.68 fF into LATCHB, and LATCHB couples 0.95 fF into LATCH_N, the buffer of the
other side. The same two samples with every capacitor on the amplifier's inner nodes removed from
the extracted netlist, and every device and draw unchanged, moved from 130.8 mV to 52.0 mV
(sample 3) and from 116.3 mV to 42.0 mV (sample 6) (/work/runs/hC/dev/NC3 and NC6, plain
ngspice on copies of the run decks).

Not fixed yet. The tile needs the SAE track, and the tracks of SIDE, SIDEB, LATCH and LATCHB,
placed so that each node sees the same neighbours as its partner. The split at SAE (about
1.35 V) keeps margin_lv far from its limit (0.030 against 0.1666), so the row is met meanwhile.

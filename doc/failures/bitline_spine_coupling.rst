Bitlines with unequal wiring capacitance
========================================

In the first drawn column the metal 3 bitline spines sat in the order BL, VDD, BLB, VSS. BLB ran
between two supply spines along the whole column and BL had a neighbour on one side only, so
the extracted wiring capacitance was 94 fF on BL and 123 fF on BLB. The read split and the write
both see the difference.

A second VSS spine now sits to the right of BLB, in the order VSS, BL, VDD, BLB, VSS, so each
bitline has one VSS and one VDD neighbour. The extracted column then gave 124 fF and 122 fF, and
108 fF and 110 fF after the channels were tightened.

The denser tile opened the gap again: 83.0 fF on BL and 89.1 fF on BLB, because BLB joins its
spine through a 3.3 um metal 2 jog in the tile's second channel and BL through a 1.6 um one.
This is not fixed yet.

High bitline discharged before a write
======================================

The strike bench refused its first case at ss, -40 C, 1.62 V: Q of a cell just written with a
one sat at 1.23 V (76% of VDD) 0.1 ns after its CK fell, outside the 10% band that a core node
must start in. Every flipping write behaved the same way. The saved bitlines showed why
(build/seu/gear_ss, schematic). As CK rises, the cell's old low nodes Q and Q2 pull BL to ground
through both access devices, because the write driver waits about 1 ns for WEP, which waits for
the replica sections. The driver then pulled only BLB low and left BL floating at 0 V, so the
flipped cell had to charge the whole bitline through its weak PMOS. Q ended the pulse at 0.7 V
and climbed on its own after CK fell.

Fix: the write driver also pulls the other bitline up during WEP, through a PMOS stack gated by
WEP's complement and the data, the mirror of its pull-down stack. In the same run with the new
driver (build/seu/wd_ss), BL is back at 1.58 V about 0.8 ns after BLB falls, Q reaches 1.55 V
before CK falls and starts the strike at 1.66 V, and the post accepts every case. The flip is
faster too, so the fast-mode write ratio on three samples fell from 0.59 to 0.64 to 0.52 to
0.58 at ss and from 0.75 to 0.82 to 0.66 to 0.70 at sf (build/mismatch_helper/fast3 against
build/seu/wd_mmfast).

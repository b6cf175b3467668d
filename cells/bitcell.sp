* batstore hardened bit cell, 28 transistors

.subckt bitcell BL BLB CK CKB VDD VSS

* access
XA BL CK Q VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ 0.13 um2 gate for read matching
XC BL CK Q2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ 0.13 um2 gate for read matching
XB BLB CK QB VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ 0.13 um2 gate for read matching
XD BLB CK QB2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ 0.13 um2 gate for read matching

* interlocked core
XMP0 Q QB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weak, long for write and leakage
XMN0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ cell ratio 2 against two access paths
XMP1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weak, long for write and leakage
XMN1 QB Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ cell ratio 2 against two access paths
XMP2 Q2 QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weak, long for write and leakage
XMN2 Q2 QB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ cell ratio 2 against two access paths
XMP3 QB2 Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weak, long for write and leakage
XMN3 QB2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ cell ratio 2 against two access paths

* p-section
XP3 QPB QP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ hold only, beats P1
XP5 QP QPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ hold only, beats P4

* Each set path is a stack gated by the two core nodes of one value, so a strike that
* swings one core node cannot open it. Half length each keeps the single device's drive.
XP1 P1M Q CK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.0588 as=0.1134 pd=0.70 ps=1.38 $ set stack, weaker than P3
XP1B QPB Q2 P1M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1134 as=0.0588 pd=1.38 ps=0.70 $ shares P1M with P1
XP4 P4M QB CK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.0588 as=0.1134 pd=0.70 ps=1.38 $ set stack, weaker than P5
XP4B QP QB2 P4M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1134 as=0.0588 pd=1.38 ps=0.70 $ shares P4M with P4

* n-section
XN3 QNB QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ hold only, beats N1
XN5 QN QNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ hold only, beats N4

* set stacks as in the p-section
XN1 N1M Q CKB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.0588 as=0.1134 pd=0.70 ps=1.38 $ set stack, weaker than N3
XN1B QNB Q2 N1M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1134 as=0.0588 pd=1.38 ps=0.70 $ shares N1M with N1
XN4 N4M QB CKB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.0588 as=0.1134 pd=0.70 ps=1.38 $ set stack, weaker than N5
XN4B QN QB2 N4M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1134 as=0.0588 pd=1.38 ps=0.70 $ shares N4M with N4

* state-redundant
XP6 Q QP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ long so a section set wrong by a strike cannot drag a floating core node
XN6 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weaker than MP0, long like P6
XP2 QB QPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weaker than MN1, long like P6
XN2 QB QNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ long so a section set wrong by a strike cannot drag a floating core node

.ends bitcell

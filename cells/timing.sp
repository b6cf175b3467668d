* batstore access timing, replica bitline

* one replica cell, the two read paths of a bit cell side
.subckt timing_replica_cell RBL RWL VDD VSS
XNACCESS1 RBL RWL PATH1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.091 pd=1.84 ps=1.58 $ bit cell access device
XNPULL1 PATH1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54 $ bit cell pull-down
XNACCESS2 RBL RWL PATH2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.091 pd=1.84 ps=1.58 $ bit cell access device
XNPULL2 PATH2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54 $ bit cell pull-down
.ends timing_replica_cell

.subckt timing GCLK WE MODE RST_N WLEN RWL PRE_N SAE WEP VDD VSS

* Width of the MOS capacitor that a write adds to RBL. It sets the write pulse, which must cover
* the WEP wait and the flip of a mismatched cell within 70%, and is tuned at sf, -40 C, 1.62 V
* in fast mode on the drawn bitline, where that is tightest. Every write swings it by about
* 1.1 V, so it costs supply current in proportion.
.param write_cap_w=50.0
* low-voltage mode capacitor width, for a pulse about 2.5 times the fast one
.param lv_cap_w=42.0

* input inverters
XPRST RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNRST RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPWEN WE_N WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNWEN WE_N WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPMODEN MODE_N MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNMODEN MODE_N MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* access latch
* A kit flop clocked by GCLK sets the access on the clock edge whatever the clock's slew, and
* its clear (end of access or reset) wins over an edge. A five-inverter set pulse was too
* narrow for the slow GCLK edge at 1.4 V and 1.62 V.
XACCFLOP GCLK VDD CLEAR_N VSS VSS VDD VDD ACC sky130_fd_sc_hd__dfrtp_1
XPACCN ACC_N ACC VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNACCN ACC_N ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=2.04 ps=2.04

* end of access or reset
XPCLR1 CLRM DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XPCLR2 CLEAR_N RST CLRM VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54
XNCLR1 CLEAR_N DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNCLR2 CLEAR_N RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84

* address flop copy and its load
* The copy is cleared with the access latch, so its Q rises on every access like a changing
* address bit, and its path to READY is the decoder's own latch and predecoder gate.
XFLOP GCLK VDD CLEAR_N VSS VSS VDD VDD COPY_Q sky130_fd_sc_hd__dfrtp_1
CCOPYWIRE COPY_Q VSS 7.2f
XLATCH COPY_Q VDD VSS COPY_T COPY_B VDD VSS row_decoder_latch
XLATCHLOAD1 COPY_B VDD COPY_FAN1 VDD VSS row_decoder_and2
XLATCHLOAD2 COPY_B VDD COPY_FAN2 VDD VSS row_decoder_and2
XLATCHLOAD3 COPY_T VDD COPY_FAN3 VDD VSS row_decoder_and2
XPREDECODE COPY_T VDD READY VDD VSS row_decoder_and2

* four NAND3 inputs and 12 fF, like a predecoded line
XNREADYLOAD VSS READY VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54
XPREADYLOAD VDD READY VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54
CREADYWIRE READY VSS 12f

* read done, low once RBL has fallen in a read
* The wordline falls straight from the replica in a read, two gates after DONE and without the
* access flop's clear, so the bitline stops swinging soon after SAE. A write keeps its full pulse.
XPRDG1 READ_GO DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPRDG2 READ_GO WE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNRDG1 READ_GO DONE RDGM VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XNRDG2 RDGM WE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54

* WLEN driver
* One more inverter pair on READY keeps WLEN 150 ps behind the last predecoded line at ff, -40 C,
* 1.98 V, where the address path and this delay are both at their fastest. It sits ahead of the
* NAND because ACC alone ends the pulse, so the pulse keeps its width.
XPRDY1 READY_N READY VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ as the chain's second stage, address margin
XNRDY1 READY_N READY VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ as the chain's second stage, address margin
XPRDY2 READY_DELAYED READY_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ as the chain's second stage, address margin
XNRDY2 READY_DELAYED READY_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ as the chain's second stage, address margin
XPWL1 WLEN1_N ACC VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPWL2 WLEN1_N READY_DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPWL6 WLEN1_N READ_GO VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNWL1 WLEN1_N READY_DELAYED WLM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.21 pd=3.54 ps=3.28 $ three in series
XNWL2 WLM ACC WLM2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=3.28 ps=3.28 $ three in series
XNWL6 WLM2 READ_GO VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.405 pd=3.28 ps=3.54 $ three in series
XPWL3 WLEN2 WLEN1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNWL3 WLEN2 WLEN1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPWL4 WLEN3_N WLEN2 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
XNWL4 WLEN3_N WLEN2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XPWL5 WLEN WLEN3_N VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.4 as=5.4 pd=40.54 ps=40.54 $ 17 NAND3 inputs and wire
XNWL5 WLEN WLEN3_N VSS VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54

* replica wordline, a decoder row loaded as one CK and CKB line, which also times the decoder's
* address latches
XREPLICAROW VDD VDD WLEN RWL RWLB VDD VSS row_decoder_row
XNRWLGATE VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=39.0 l=0.20 ad=0 as=0 pd=0 ps=0 $ 60 access gates
XPRWLDIFF VDD VDD RWL VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.40 ad=0 as=3.629 pd=0 ps=44.16 $ 32 set-device sources
CRWLWIRE RWL VSS 82f $ 16 tiles of CK, drawn column's extraction
XNRWLBDIFF VSS VSS RWLB VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.60 ad=0 as=3.629 pd=0 ps=44.16 $ 32 set-device sources
CRWLBWIRE RWLB VSS 44.4f $ 16 tiles of CKB, drawn column's extraction

* replica section nodes
* WEP waits until a copy of each section node has reached its access level. A cell that flips
* before its sections are precharged leaves a set device fighting a section latch after the write.
* Each copy starts from the rail and is detected at mid-supply, because the cell's own hold levels
* sit within a threshold of the detectors' trip points at 1.4 V. Wider set stacks here, or a
* WEP driver of twice the width, brought WEP in while the written cell's p-section was still
* charging, and at -40 C its high node then kept a split under 0.3 V until the next access.
XNSECSET SECNM VDD RWLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.60 ad=0.1176 as=0 pd=1.12 ps=0 $ n-section set stack, twice as wide
XNSECSETB SECN VDD SECNM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.60 ad=0.2268 as=0.1176 pd=2.22 ps=1.12 $ second device of the stack
XNSECSR VSS SECN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0 as=0 pd=0 ps=0 $ a quarter of a state-redundant gate
XNSECLATCH VSS SECN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0 as=0 pd=0 ps=0 $ section latch gate
XNSECDRAIN SECN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1134 as=0 pd=1.38 ps=0 $ section latch drain
XPSECIDLE SECN RWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPSECSET SECPM VSS RWL VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.40 ad=0.2352 as=0 pd=1.96 ps=0 $ p-section set stack, four times as wide
XPSECSETB SECP VSS SECPM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.40 ad=0.4536 as=0.2352 pd=4.02 ps=1.96 $ second device of the stack
XPSECSR VDD SECP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0 as=0 pd=0 ps=0 $ a quarter of a state-redundant gate
XPSECLATCH VDD SECP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0 as=0 pd=0 ps=0 $ section latch gate
XPSECDRAIN SECP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1134 as=0 pd=1.38 ps=0 $ section latch drain
XNSECIDLE SECP RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* section detectors
XPSECNDET SECN_LOW SECN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNSECNDET SECN_LOW SECN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPSECPDET SECP_N SECP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNSECPDET SECP_N SECP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPSECPINV SECP_HIGH SECP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNSECPINV SECP_HIGH SECP_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* replica bitline
XREPLICA1 RBL RWL VDD VSS timing_replica_cell
XREPLICA2 RBL RWL VDD VSS timing_replica_cell
XNIDLE RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=18.2 l=0.20 ad=4.914 as=0 pd=36.94 ps=0 $ 28 idle access drains
XPRBL RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54 $ recharges the added capacitance too
XNRBLWRITE RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0 pd=4.54 ps=0 $ write driver drain
XNRBLSENSE VSS RBL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.30 ad=0 as=0 pd=0 ps=0 $ sense amplifier input
CRBLWIRE RBL VSS 86f $ mean of the drawn column's extracted BL and BLB wiring

* low-voltage mode capacitance
* The capacitor node is held at VDD while it is switched out, so it shares no charge with RBL
* when MODE rises at the start of an access.
XNLVSWITCH RBL MODE RBL_LV VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54 $ RC well under the pulse at 1.4 V
XPLVSWITCH RBL MODE_N RBL_LV VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54
XPLVHOLD RBL_LV MODE VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54 $ charges 1.5 pF within a few ns after power-up
XNLVCAP VSS RBL_LV VSS VSS sky130_fd_pr__nfet_01v8 w={lv_cap_w} l=4.0 ad={lv_cap_w*0.27} as={lv_cap_w*0.27} pd={2*lv_cap_w+0.54} ps={2*lv_cap_w+0.54}

* write capacitance
XNWRSWITCH RBL WE RBL_WR VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54 $ RC well under the pulse at 1.4 V
XPWRSWITCH RBL WE_N RBL_WR VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54
XPWRHOLD RBL_WR WE VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54 $ charges 1.8 pF within a few ns after power-up
XNWRCAP VSS RBL_WR VSS VSS sky130_fd_pr__nfet_01v8 w={write_cap_w} l=4.0 ad={write_cap_w*0.27} as={write_cap_w*0.27} pd={2*write_cap_w+0.54} ps={2*write_cap_w+0.54}

* RBL detector
XPDONE DONE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNDONE DONE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84

* replica wordline low, delayed past its 10% point
XPRD1 RD1 RWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weak, low threshold
XNRD1 RD1 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XPRD2 RD2 RD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNRD2 RD2 RD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPRD3 RD3 RD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNRD3 RD3 RD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPRD4 RD4 RD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNRD4 RD4 RD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPRD5 RWL_LOW RD4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNRD5 RWL_LOW RD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* precharge off while the access latch is set or RWL is still up
XPPRE1 PRE1_N ACC_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPPRE2 PRE1_N RWL_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNPRE1 PRE1_N ACC_N PREM VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XNPRE2 PREM RWL_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54
XPPRE3 PRE2 PRE1_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNPRE3 PRE2 PRE1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XPPRE4 PRE_N PRE2 VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54 $ 16 precharge cells and RBL
XNPRE4 PRE_N PRE2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54

* read-armed latch, ARM_N = not(RST_N and (ARM or ACC and RWL_LOW))
* The latch is set when the access latch rises while the replica wordline is still low, and only
* reset clears it. RWL_LOW returns only after ACC has fallen, so a reset inside an access leaves
* the latch clear until the next access, and SAE cannot fire again on bitlines that are still split.
XNARMRST ARM_N RST_N ARMM VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28 $ three in series set the latch within the wordline delay
XNARMACC ARMM ACC ARMS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.14 pd=2.28 ps=2.28 $ three in series set the latch within the wordline delay
XNARMRWL ARMS RWL_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54 $ three in series set the latch within the wordline delay
XNARMHOLD ARMM ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1134 pd=1.12 ps=1.38 $ minimum, holds the state only
XPARMRST ARM_N RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ clears the latch and cuts SAE2 early in a short pulse
XPARMHOLD ARMP ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1134 pd=1.12 ps=1.38 $ minimum, holds the state only
XPARMACC ARM_N ACC ARMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=1.12 $ minimum, holds the state only
XPARMRWL ARM_N RWL_LOW ARMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=1.12 $ minimum, holds the state only
XPARM ARM ARM_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22 $ minimum, drives the two hold gates
XNARM ARM ARM_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ minimum, drives the two hold gates

* SAE on reads, from RBL low until precharge, while the read-armed latch is set
XPRDOK1 RDOKM WE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XPRDOK2 READ_OK RST RDOKM VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54
XNRDOK1 READ_OK WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNRDOK2 READ_OK RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPSAE1 SAE1_N DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPSAE2 SAE1_N PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPSAE3 SAE1_N READ_OK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNSAE1 SAE1_N DONE SAEM1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.21 pd=3.54 ps=3.28
XNSAE2 SAEM1 PRE_N SAEM2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=3.28 ps=3.28
XNSAE3 SAEM2 READ_OK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.405 pd=3.28 ps=3.54
XPSAEARM SAEP2 ARM_N VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=0.84 pd=12.54 ps=12.28 $ twice the single device, in series with XPSAE4
XPSAE4 SAE2 SAE1_N SAEP2 VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=0.84 as=1.62 pd=12.28 ps=12.54 $ twice the single device, in series with XPSAEARM
XNSAE4 SAE2 SAE1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XNSAEARM SAE2 ARM_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54 $ as strong as XNSAE4

* Reset also cuts SAE here, two stages from RST_N. A sense amplifier needs about 0.3 ns after SAE
* falls to let go of OUT and OUTB, and the output latches set again from a decision that is still
* held when their own reset ends, so SAE must be down early in a 0.5 ns pulse.
XPSAE5 SAE3_N SAE2 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
XNSAE5 SAE3_N SAE2 SAEM3 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=0.84 pd=12.54 ps=12.28 $ twice the single device, in series with XNSAECUT
XNSAECUT SAEM3 RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0.84 as=1.62 pd=12.28 ps=12.54 $ twice the single device, in series with XNSAE5
XPSAECUT SAE3_N RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54 $ overcomes the NMOS stack while RST_N is still falling
XPSAE6 SAE SAE3_N VDD VDD sky130_fd_pr__pfet_01v8 w=24.0 l=0.15 ad=6.48 as=6.48 pd=48.54 ps=48.54 $ 16 sense amplifiers, 140 um of gate and the drawn wire
XNSAE6 SAE SAE3_N VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.32 as=4.32 pd=32.54 ps=32.54 $ SAE down early in a short reset

* WEP on writes, from the sections' access level to the end of the WLEN pulse
XPWEP1 WEP1_N WE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPWEP2 WEP1_N WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPWEP6 WEP1_N SECN_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPWEP7 WEP1_N SECP_HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNWEP1 WEP1_N WLEN WEPM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.21 pd=3.54 ps=3.28
XNWEP6 WEPM SECN_LOW WEPM2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=3.28 ps=3.28
XNWEP7 WEPM2 SECP_HIGH WEPM3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=3.28 ps=3.28
XNWEP2 WEPM3 WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.405 pd=3.28 ps=3.54
XPWEP3 WEP2 WEP1_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNWEP3 WEP2 WEP1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XPWEP4 WEP3_N WEP2 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
XNWEP4 WEP3_N WEP2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XPWEP5 WEP WEP3_N VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.32 as=4.32 pd=32.54 ps=32.54 $ 16 write drivers; a stronger driver brings WEP in before the sections
XNWEP5 WEP WEP3_N VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54
.ends timing

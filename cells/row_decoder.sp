* batstore row decoder

* address latch, transparent while OPEN is high
.subckt row_decoder_latch D OPEN OPENB QT QB VDD VSS
XNPASS D OPEN HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPPASS D OPENB HOLD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPINV1 QB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNINV1 QB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XPINV2 QT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNINV2 QT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
* keeper, off while open
XPKEEP1 KEEPP QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1134 pd=1.12 ps=1.38
XPKEEP2 HOLD OPEN KEEPP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=1.12
XNKEEP2 HOLD OPENB KEEPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=1.12
XNKEEP1 KEEPN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1134 pd=1.12 ps=1.38
.ends row_decoder_latch

* predecoder gate, Y = A and B
.subckt row_decoder_and2 A B Y VDD VSS
XPA YB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XPB YB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNA YB A MID VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54
XPOUT Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54 $ four NAND3 inputs and 12 fF
XNOUT Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends row_decoder_and2

* row select and complementary wordline drivers
.subckt row_decoder_row P Q WLEN CK CKB VDD VSS
XPNP SEL_N P VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XPNQ SEL_N Q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XPNW SEL_N WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNNW SEL_N WLEN MID1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.28 pd=4.54 ps=4.28 $ WLEN last, so on top
XNNQ MID1 Q MID2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.28 pd=4.28 ps=4.28
XNNP MID2 P VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.54 pd=4.28 ps=4.54

* predrivers
XP1 SEL SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XN1 SEL SEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XP2 DRIVE_N SEL VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
XN2 DRIVE_N SEL VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XP1B DRIVEB SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.54 ps=16.54 $ one stage for the CKB side, sets the skew
XN1B DRIVEB SEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* CK driver
XPCK CK DRIVE_N VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54 $ about 150 fF within budget
XNCK CK DRIVE_N VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.32 as=4.32 pd=32.54 ps=32.54 $ hold, 0.7 pC strike at 1.4 V

* CKB driver
XPCKB CKB DRIVEB VDD VDD sky130_fd_pr__pfet_01v8 w=96.0 l=0.15 ad=25.92 as=25.92 pd=192.54 ps=192.54 $ hold, 0.7 pC strike at 1.4 V
XNCKB CKB DRIVEB VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
.ends row_decoder_row

.subckt row_decoder A0 A1 A2 A3 WLEN RWL CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD VSS

* latch control
* RWL is the timing block's replica wordline, a copy of one row with its CK load. The latches
* reopen only after it has dropped through the detector and a further delay, so every CK is near
* ground before the address may change. A dummy row of its own would cost as much supply charge
* as the selected row in every access.
XPDET1 DET1 RWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ weak, low threshold
XNDET1 DET1 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XPDET2 DET2 DET1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNDET2 DET2 DET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPDET3 DET3 DET2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNDET3 DET3 DET2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPDET4 DET4 DET3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNDET4 DET4 DET3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPOPEN1 OPENP WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XPOPEN2 OPEN DET4 OPENP VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28
XNOPEN1 OPEN WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNOPEN2 OPEN DET4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XPOPENB OPENB OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNOPENB OPENB OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84

* address latches
XLATCH0 A0 OPEN OPENB AT0 AB0 VDD VSS row_decoder_latch
XLATCH1 A1 OPEN OPENB AT1 AB1 VDD VSS row_decoder_latch
XLATCH2 A2 OPEN OPENB AT2 AB2 VDD VSS row_decoder_latch
XLATCH3 A3 OPEN OPENB AT3 AB3 VDD VSS row_decoder_latch

* predecoders
XP0 AB1 AB0 P0 VDD VSS row_decoder_and2
XP1 AB1 AT0 P1 VDD VSS row_decoder_and2
XP2 AT1 AB0 P2 VDD VSS row_decoder_and2
XP3 AT1 AT0 P3 VDD VSS row_decoder_and2
XQ0 AB3 AB2 Q0 VDD VSS row_decoder_and2
XQ1 AB3 AT2 Q1 VDD VSS row_decoder_and2
XQ2 AT3 AB2 Q2 VDD VSS row_decoder_and2
XQ3 AT3 AT2 Q3 VDD VSS row_decoder_and2

* predecoded lines along 16 rows
CP0 P0 VSS 12f
CP1 P1 VSS 12f
CP2 P2 VSS 12f
CP3 P3 VSS 12f
CQ0 Q0 VSS 12f
CQ1 Q1 VSS 12f
CQ2 Q2 VSS 12f
CQ3 Q3 VSS 12f

* rows
XROW0 P0 Q0 WLEN CK0 CKB0 VDD VSS row_decoder_row
XROW1 P1 Q0 WLEN CK1 CKB1 VDD VSS row_decoder_row
XROW2 P2 Q0 WLEN CK2 CKB2 VDD VSS row_decoder_row
XROW3 P3 Q0 WLEN CK3 CKB3 VDD VSS row_decoder_row
XROW4 P0 Q1 WLEN CK4 CKB4 VDD VSS row_decoder_row
XROW5 P1 Q1 WLEN CK5 CKB5 VDD VSS row_decoder_row
XROW6 P2 Q1 WLEN CK6 CKB6 VDD VSS row_decoder_row
XROW7 P3 Q1 WLEN CK7 CKB7 VDD VSS row_decoder_row
XROW8 P0 Q2 WLEN CK8 CKB8 VDD VSS row_decoder_row
XROW9 P1 Q2 WLEN CK9 CKB9 VDD VSS row_decoder_row
XROW10 P2 Q2 WLEN CK10 CKB10 VDD VSS row_decoder_row
XROW11 P3 Q2 WLEN CK11 CKB11 VDD VSS row_decoder_row
XROW12 P0 Q3 WLEN CK12 CKB12 VDD VSS row_decoder_row
XROW13 P1 Q3 WLEN CK13 CKB13 VDD VSS row_decoder_row
XROW14 P2 Q3 WLEN CK14 CKB14 VDD VSS row_decoder_row
XROW15 P3 Q3 WLEN CK15 CKB15 VDD VSS row_decoder_row
.ends row_decoder

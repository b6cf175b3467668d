* one bit of the word: 16 cells with their periphery

.subckt column BL BLB CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN SAE RST_N Q VDD VSS

* cells
xcell0 BL BLB CK0 CKB0 VDD VSS bitcell
xcell1 BL BLB CK1 CKB1 VDD VSS bitcell
xcell2 BL BLB CK2 CKB2 VDD VSS bitcell
xcell3 BL BLB CK3 CKB3 VDD VSS bitcell
xcell4 BL BLB CK4 CKB4 VDD VSS bitcell
xcell5 BL BLB CK5 CKB5 VDD VSS bitcell
xcell6 BL BLB CK6 CKB6 VDD VSS bitcell
xcell7 BL BLB CK7 CKB7 VDD VSS bitcell
xcell8 BL BLB CK8 CKB8 VDD VSS bitcell
xcell9 BL BLB CK9 CKB9 VDD VSS bitcell
xcell10 BL BLB CK10 CKB10 VDD VSS bitcell
xcell11 BL BLB CK11 CKB11 VDD VSS bitcell
xcell12 BL BLB CK12 CKB12 VDD VSS bitcell
xcell13 BL BLB CK13 CKB13 VDD VSS bitcell
xcell14 BL BLB CK14 CKB14 VDD VSS bitcell
xcell15 BL BLB CK15 CKB15 VDD VSS bitcell

* periphery
XPRE BL BLB PRE_N VDD precharge
XWD BL BLB DIN WEP VDD VSS write_driver
XSA BL BLB SAE OUT OUTB VDD VSS sense_amp
XOUT OUT OUTB RST_N Q VDD VSS out_latch

* bitline wire estimates from the drawn column's extraction (signoff extract, every capacitor on
* BL and BLB summed), left out of the drawn column's schematic
CBL BL VSS 83f
CBLB BLB VSS 89f

.ends column

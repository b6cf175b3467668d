* batstore slice for the strike benches: rows 0 to 3 in every column, all 16 rows in column 0

* four-row column, the twelve other cells as bitline and row loads
.subckt seu_slice_column BL BLB CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN SAE RST_N Q VDD VSS
xcell0 BL BLB CK0 CKB0 VDD VSS bitcell
xcell1 BL BLB CK1 CKB1 VDD VSS bitcell
xcell2 BL BLB CK2 CKB2 VDD VSS bitcell
xcell3 BL BLB CK3 CKB3 VDD VSS bitcell
XPRE BL BLB PRE_N VDD precharge
XWD BL BLB DIN WEP VDD VSS write_driver
XSA BL BLB SAE OUT OUTB VDD VSS sense_amp
XOUT OUT OUTB RST_N Q VDD VSS out_latch

* access drains of the twelve missing cells, two on each bitline, held off
XBLLOAD BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=0.20 ad=4.212 as=0 pd=44.16 ps=0
XBLBLOAD BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=0.20 ad=4.212 as=0 pd=44.16 ps=0
CBL BL VSS 12f
CBLB BLB VSS 12f
.ends seu_slice_column

* CK and CKB load of the 15 cells of a row outside column 0
.subckt seu_slice_rowload CK CKB VDD VSS
XNGATE VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w=39.0 l=0.20 ad=0 as=0 pd=0 ps=0 $ 60 access gates
XPDIFF VDD VDD CK VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.40 ad=0 as=3.402 pd=0 ps=41.4 $ 30 p-set sources
XNDIFF VSS VSS CKB VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.60 ad=0 as=3.402 pd=0 ps=41.4 $ 30 n-set sources
.ends seu_slice_rowload

.subckt seu_slice CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* control logic, kit cells
xctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 WE MODE_Q GCLK RSTB VDD VSS batstore_ctrl

* self-timing and row decoder
xtiming GCLK WE MODE_Q RSTB WLEN PRE_N SAE WEP VDD VSS timing
xdecoder ADDR0 ADDR1 ADDR2 ADDR3 WLEN CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD VSS row_decoder

* column 0 in full
xcol0 BL0 BLB0 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN0 SAE RSTB Q0 VDD VSS column

* columns 1 to 15, rows 0 to 3
xcol1 BL1 BLB1 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN1 SAE RSTB Q1 VDD VSS seu_slice_column
xcol2 BL2 BLB2 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN2 SAE RSTB Q2 VDD VSS seu_slice_column
xcol3 BL3 BLB3 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN3 SAE RSTB Q3 VDD VSS seu_slice_column
xcol4 BL4 BLB4 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN4 SAE RSTB Q4 VDD VSS seu_slice_column
xcol5 BL5 BLB5 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN5 SAE RSTB Q5 VDD VSS seu_slice_column
xcol6 BL6 BLB6 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN6 SAE RSTB Q6 VDD VSS seu_slice_column
xcol7 BL7 BLB7 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN7 SAE RSTB Q7 VDD VSS seu_slice_column
xcol8 BL8 BLB8 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN8 SAE RSTB Q8 VDD VSS seu_slice_column
xcol9 BL9 BLB9 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN9 SAE RSTB Q9 VDD VSS seu_slice_column
xcol10 BL10 BLB10 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN10 SAE RSTB Q10 VDD VSS seu_slice_column
xcol11 BL11 BLB11 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN11 SAE RSTB Q11 VDD VSS seu_slice_column
xcol12 BL12 BLB12 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN12 SAE RSTB Q12 VDD VSS seu_slice_column
xcol13 BL13 BLB13 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN13 SAE RSTB Q13 VDD VSS seu_slice_column
xcol14 BL14 BLB14 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN14 SAE RSTB Q14 VDD VSS seu_slice_column
xcol15 BL15 BLB15 CK0 CK1 CK2 CK3 CKB0 CKB1 CKB2 CKB3 PRE_N WEP DIN15 SAE RSTB Q15 VDD VSS seu_slice_column

* rows 4 to 15 outside column 0
xrowload4 CK4 CKB4 VDD VSS seu_slice_rowload
xrowload5 CK5 CKB5 VDD VSS seu_slice_rowload
xrowload6 CK6 CKB6 VDD VSS seu_slice_rowload
xrowload7 CK7 CKB7 VDD VSS seu_slice_rowload
xrowload8 CK8 CKB8 VDD VSS seu_slice_rowload
xrowload9 CK9 CKB9 VDD VSS seu_slice_rowload
xrowload10 CK10 CKB10 VDD VSS seu_slice_rowload
xrowload11 CK11 CKB11 VDD VSS seu_slice_rowload
xrowload12 CK12 CKB12 VDD VSS seu_slice_rowload
xrowload13 CK13 CKB13 VDD VSS seu_slice_rowload
xrowload14 CK14 CKB14 VDD VSS seu_slice_rowload
xrowload15 CK15 CKB15 VDD VSS seu_slice_rowload

* row wires, 145 um of metal 2 each
CCK0 CK0 VSS 17.4f
CCKB0 CKB0 VSS 17.4f
CCK1 CK1 VSS 17.4f
CCKB1 CKB1 VSS 17.4f
CCK2 CK2 VSS 17.4f
CCKB2 CKB2 VSS 17.4f
CCK3 CK3 VSS 17.4f
CCKB3 CKB3 VSS 17.4f
CCK4 CK4 VSS 17.4f
CCKB4 CKB4 VSS 17.4f
CCK5 CK5 VSS 17.4f
CCKB5 CKB5 VSS 17.4f
CCK6 CK6 VSS 17.4f
CCKB6 CKB6 VSS 17.4f
CCK7 CK7 VSS 17.4f
CCKB7 CKB7 VSS 17.4f
CCK8 CK8 VSS 17.4f
CCKB8 CKB8 VSS 17.4f
CCK9 CK9 VSS 17.4f
CCKB9 CKB9 VSS 17.4f
CCK10 CK10 VSS 17.4f
CCKB10 CKB10 VSS 17.4f
CCK11 CK11 VSS 17.4f
CCKB11 CKB11 VSS 17.4f
CCK12 CK12 VSS 17.4f
CCKB12 CKB12 VSS 17.4f
CCK13 CK13 VSS 17.4f
CCKB13 CKB13 VSS 17.4f
CCK14 CK14 VSS 17.4f
CCKB14 CKB14 VSS 17.4f
CCK15 CK15 VSS 17.4f
CCKB15 CKB15 VSS 17.4f

* column control wires
CPRE_N PRE_N VSS 15.6f
CWEP WEP VSS 15.6f
CSAE SAE VSS 15.6f
CRSTB RSTB VSS 15.6f

.ends seu_slice

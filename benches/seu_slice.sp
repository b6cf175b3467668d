* batstore slice for the strike benches: column 0 in full, the other columns as device loads

.subckt seu_slice CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 VDD VSS

* control logic, kit cells
xctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 WE MODE_Q GCLK RSTB VDD VSS batstore_ctrl

* self-timing and row decoder
xtiming GCLK WE MODE_Q RSTB WLEN RWL PRE_N SAE WEP VDD VSS timing
xdecoder ADDR0 ADDR1 ADDR2 ADDR3 WLEN RWL CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD VSS row_decoder

* column 0 in full
xcol0 BL0 BLB0 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN0 SAE RSTB Q0 VDD VSS column

xdataloads DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 VDD VSS slice_data_loads

* columns 1 to 15 on the column controls and on every row
xperiphery PRE_N WEP SAE RSTB VDD VSS slice_periphery
xrowload0 CK0 CKB0 VDD VSS slice_rowload
xrowload1 CK1 CKB1 VDD VSS slice_rowload
xrowload2 CK2 CKB2 VDD VSS slice_rowload
xrowload3 CK3 CKB3 VDD VSS slice_rowload
xrowload4 CK4 CKB4 VDD VSS slice_rowload
xrowload5 CK5 CKB5 VDD VSS slice_rowload
xrowload6 CK6 CKB6 VDD VSS slice_rowload
xrowload7 CK7 CKB7 VDD VSS slice_rowload
xrowload8 CK8 CKB8 VDD VSS slice_rowload
xrowload9 CK9 CKB9 VDD VSS slice_rowload
xrowload10 CK10 CKB10 VDD VSS slice_rowload
xrowload11 CK11 CKB11 VDD VSS slice_rowload
xrowload12 CK12 CKB12 VDD VSS slice_rowload
xrowload13 CK13 CKB13 VDD VSS slice_rowload
xrowload14 CK14 CKB14 VDD VSS slice_rowload
xrowload15 CK15 CKB15 VDD VSS slice_rowload

* row wires over the 15 columns left out, 5.13 fF of CK and 2.77 fF of CKB a tile in the drawn
* column's extraction
CCK0 CK0 VSS 77.0f
CCKB0 CKB0 VSS 41.6f
CCK1 CK1 VSS 77.0f
CCKB1 CKB1 VSS 41.6f
CCK2 CK2 VSS 77.0f
CCKB2 CKB2 VSS 41.6f
CCK3 CK3 VSS 77.0f
CCKB3 CKB3 VSS 41.6f
CCK4 CK4 VSS 77.0f
CCKB4 CKB4 VSS 41.6f
CCK5 CK5 VSS 77.0f
CCKB5 CKB5 VSS 41.6f
CCK6 CK6 VSS 77.0f
CCKB6 CKB6 VSS 41.6f
CCK7 CK7 VSS 77.0f
CCKB7 CKB7 VSS 41.6f
CCK8 CK8 VSS 77.0f
CCKB8 CKB8 VSS 41.6f
CCK9 CK9 VSS 77.0f
CCKB9 CKB9 VSS 41.6f
CCK10 CK10 VSS 77.0f
CCKB10 CKB10 VSS 41.6f
CCK11 CK11 VSS 77.0f
CCKB11 CKB11 VSS 41.6f
CCK12 CK12 VSS 77.0f
CCKB12 CKB12 VSS 41.6f
CCK13 CK13 VSS 77.0f
CCKB13 CKB13 VSS 41.6f
CCK14 CK14 VSS 77.0f
CCKB14 CKB14 VSS 41.6f
CCK15 CK15 VSS 77.0f
CCKB15 CKB15 VSS 41.6f

* column control wires over the 15 columns left out, 15 times the drawn column's extracted figure
CPRE_N PRE_N VSS 31.4f
CWEP WEP VSS 110f
CSAE SAE VSS 97f
CRSTB RSTB VSS 90f

.ends seu_slice

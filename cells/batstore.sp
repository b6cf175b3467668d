* batstore, 16 words by 16 bits, hardened cells

.subckt batstore CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* control logic, kit cells
xctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 WE MODE_Q GCLK RSTB VDD VSS batstore_ctrl

* self-timing and row decoder
xtiming GCLK WE MODE_Q RSTB WLEN RWL PRE_N SAE WEP VDD VSS timing
xdecoder ADDR0 ADDR1 ADDR2 ADDR3 WLEN RWL CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD VSS row_decoder

* columns, one for each bit
xcol0 BL0 BLB0 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN0 SAE RSTB Q0 VDD VSS column
xcol1 BL1 BLB1 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN1 SAE RSTB Q1 VDD VSS column_load
xcol2 BL2 BLB2 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN2 SAE RSTB Q2 VDD VSS column_load
xcol3 BL3 BLB3 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN3 SAE RSTB Q3 VDD VSS column_load
xcol4 BL4 BLB4 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN4 SAE RSTB Q4 VDD VSS column_load
xcol5 BL5 BLB5 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN5 SAE RSTB Q5 VDD VSS column_load
xcol6 BL6 BLB6 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN6 SAE RSTB Q6 VDD VSS column_load
xcol7 BL7 BLB7 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN7 SAE RSTB Q7 VDD VSS column_load
xcol8 BL8 BLB8 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN8 SAE RSTB Q8 VDD VSS column_load
xcol9 BL9 BLB9 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN9 SAE RSTB Q9 VDD VSS column_load
xcol10 BL10 BLB10 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN10 SAE RSTB Q10 VDD VSS column_load
xcol11 BL11 BLB11 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN11 SAE RSTB Q11 VDD VSS column_load
xcol12 BL12 BLB12 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN12 SAE RSTB Q12 VDD VSS column_load
xcol13 BL13 BLB13 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN13 SAE RSTB Q13 VDD VSS column_load
xcol14 BL14 BLB14 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN14 SAE RSTB Q14 VDD VSS column_load
xcol15 BL15 BLB15 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN15 SAE RSTB Q15 VDD VSS column_load

* row wires over the 15 schematic columns, 5.13 fF of CK and 2.77 fF of CKB a tile in the drawn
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

* column control wires over the 15 schematic columns, 15 times the drawn column's extracted figure
CPRE_N PRE_N VSS 31.4f
CWEP WEP VSS 110f
CSAE SAE VSS 97f
CRSTB RSTB VSS 90f

.ends batstore

* batstore slice: control, timing, decoder and column 0 in full, the other columns as lumped loads

.subckt mismatch_slice CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 VDD VSS

* control logic, kit cells
xctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 WE MODE_Q GCLK RSTB VDD VSS batstore_ctrl

* self-timing and row decoder
xtiming GCLK WE MODE_Q RSTB WLEN RWL PRE_N SAE WEP VDD VSS timing
xdecoder ADDR0 ADDR1 ADDR2 ADDR3 WLEN RWL CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD VSS row_decoder

* column 0 in full
xcol0 BL0 BLB0 CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 PRE_N WEP DIN0 SAE RSTB Q0 VDD VSS column

* columns 1 to 15, rows 0 and 15 only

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

* Rows 1 to 14 of columns 1 to 15 are lumped: 60 access gates and 30 set-device sources on CK,
* 30 set-device sources on CKB. These rows are never accessed by the benches that use the slice.
CCELLS1 CK1 VSS 75f
CCELLSB1 CKB1 VSS 9f
CCELLS2 CK2 VSS 75f
CCELLSB2 CKB2 VSS 9f
CCELLS3 CK3 VSS 75f
CCELLSB3 CKB3 VSS 9f
CCELLS4 CK4 VSS 75f
CCELLSB4 CKB4 VSS 9f
CCELLS5 CK5 VSS 75f
CCELLSB5 CKB5 VSS 9f
CCELLS6 CK6 VSS 75f
CCELLSB6 CKB6 VSS 9f
CCELLS7 CK7 VSS 75f
CCELLSB7 CKB7 VSS 9f
CCELLS8 CK8 VSS 75f
CCELLSB8 CKB8 VSS 9f
CCELLS9 CK9 VSS 75f
CCELLSB9 CKB9 VSS 9f
CCELLS10 CK10 VSS 75f
CCELLSB10 CKB10 VSS 9f
CCELLS11 CK11 VSS 75f
CCELLSB11 CKB11 VSS 9f
CCELLS12 CK12 VSS 75f
CCELLSB12 CKB12 VSS 9f
CCELLS13 CK13 VSS 75f
CCELLSB13 CKB13 VSS 9f
CCELLS14 CK14 VSS 75f
CCELLSB14 CKB14 VSS 9f

* column control wires over the 15 columns left out, 15 times the drawn column's extracted figure
CPRE_N PRE_N VSS 31.4f
CWEP WEP VSS 110f
CSAE SAE VSS 97f
CRSTB RSTB VSS 90f

* Columns 1 to 15 as the charge that their gates and diffusions draw on a full swing at ss,
* -40 C and 1.4 V (3% more at 1.62 V). Capacitors stand in for the device loads of
* slice_loads.sp, because those devices only cost solver time here.
CROW0 CK0 VSS 64f
CROWB0 CKB0 VSS 10f
CROW15 CK15 VSS 64f
CROWB15 CKB15 VSS 10f
CPERI_PRE PRE_N VSS 37f
CPERI_WEP WEP VSS 149f $ 70 fF for 60 um of enable gates, scaled to 128 um
CPERI_SAE SAE VSS 96f $ 57 fF for 55 um of tail and reset gates, scaled to 93 um
CPERI_RST RSTB VSS 56f $ 36 fF for 34 um of output-latch reset gates, scaled to 53 um
* data inputs: 2.8 fF for 2.42 um of gate, scaled to the four gates of 9.4 um
CDIN1 DIN1 VSS 10.9f
CDIN2 DIN2 VSS 10.9f
CDIN3 DIN3 VSS 10.9f
CDIN4 DIN4 VSS 10.9f
CDIN5 DIN5 VSS 10.9f
CDIN6 DIN6 VSS 10.9f
CDIN7 DIN7 VSS 10.9f
CDIN8 DIN8 VSS 10.9f
CDIN9 DIN9 VSS 10.9f
CDIN10 DIN10 VSS 10.9f
CDIN11 DIN11 VSS 10.9f
CDIN12 DIN12 VSS 10.9f
CDIN13 DIN13 VSS 10.9f
CDIN14 DIN14 VSS 10.9f
CDIN15 DIN15 VSS 10.9f

.ends mismatch_slice

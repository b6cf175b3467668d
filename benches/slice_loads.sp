* Loads of the columns that a slice leaves out, as the gates and diffusions that they put on its lines

* CK and CKB load of the 15 cells of a row outside column 0
.subckt slice_rowload CK CKB VDD VSS
XNGATE VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w=39.0 l=0.20 ad=0 as=0 pd=0 ps=0 $ 60 access gates
XPDIFF VDD VDD CK VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.40 ad=0 as=3.402 pd=0 ps=41.4 $ 30 p-set sources
XNDIFF VSS VSS CKB VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.60 ad=0 as=3.402 pd=0 ps=41.4 $ 30 n-set sources
.ends slice_rowload

* column controls of the 15 other columns' periphery, as the gates that they drive
.subckt slice_periphery PRE_N WEP SAE RST_N VDD VSS
XPRE VDD PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=42.6 l=0.15 ad=0 as=0 pd=0 ps=0 $ 45 precharge and equaliser gates
XWEP VSS WEP VSS VSS sky130_fd_pr__nfet_01v8 w=102.6 l=0.15 ad=0 as=0 pd=0 ps=0 $ 30 write-driver enables and 15 enable inverters
XWEPP VDD WEP VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=0 as=0 pd=0 ps=0 $ 15 enable inverters
XSAEN VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=30.0 l=0.15 ad=0 as=0 pd=0 ps=0 $ 15 amplifier tails
XSAEP VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=63.0 l=0.15 ad=0 as=0 pd=0 ps=0 $ 60 amplifier reset devices
XRSTN VSS RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=21.3 l=0.15 ad=0 as=0 pd=0 ps=0 $ output-latch reset inputs
XRSTP VDD RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=0 as=0 pd=0 ps=0
.ends slice_periphery

* data inputs of columns 1 to 15, each the four gates of its own write driver
.subckt slice_data_loads DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 VDD VSS
XLOAD1 VSS DIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP1 VDD DIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD2 VSS DIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP2 VDD DIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD3 VSS DIN3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP3 VDD DIN3 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD4 VSS DIN4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP4 VDD DIN4 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD5 VSS DIN5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP5 VDD DIN5 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD6 VSS DIN6 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP6 VDD DIN6 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD7 VSS DIN7 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP7 VDD DIN7 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD8 VSS DIN8 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP8 VDD DIN8 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD9 VSS DIN9 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP9 VDD DIN9 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD10 VSS DIN10 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP10 VDD DIN10 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD11 VSS DIN11 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP11 VDD DIN11 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD12 VSS DIN12 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP12 VDD DIN12 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD13 VSS DIN13 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP13 VDD DIN13 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD14 VSS DIN14 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP14 VDD DIN14 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
XLOAD15 VSS DIN15 VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=0 as=0 pd=0 ps=0
XLOADP15 VDD DIN15 VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 ad=0 as=0 pd=0 ps=0
.ends slice_data_loads

* bitline write driver

.subckt write_driver BL BLB DIN WEP VDD VSS

* data and enable complements
XPINV DIN_N DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNINV DIN_N DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPWEPN WEP_N WEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNWEPN WEP_N WEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* pull-down stacks
XNBLBE BLB WEP LOW_BLB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.28 pd=4.54 ps=4.28 $ flips the cell well inside the pulse at 1.4 V
XNBLBD LOW_BLB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.54 pd=4.28 ps=4.54 $ matches the enable device
XNBLE BL WEP LOW_BL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.28 pd=4.54 ps=4.28 $ flips the cell well inside the pulse at 1.4 V
XNBLD LOW_BL DIN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.54 pd=4.28 ps=4.54 $ matches the enable device

* Pull-up stacks on the bitline that stays high. While WEP waits for the sections, the cell's
* old low nodes discharge that bitline through both access devices, and without these the flipped
* cell would have to charge it back through its own weak PMOS.
XPBLE BL WEP_N HIGH_BL VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.42 pd=6.54 ps=6.28 $ brings a discharged BL back near VDD inside the write pulse
XPBLD HIGH_BL DIN_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.81 pd=6.28 ps=6.54 $ matches the enable device
XPBLBE BLB WEP_N HIGH_BLB VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.42 pd=6.54 ps=6.28 $ brings a discharged BLB back near VDD inside the write pulse
XPBLBD HIGH_BLB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.81 pd=6.28 ps=6.54 $ matches the enable device

.ends write_driver

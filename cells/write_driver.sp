* bitline write driver

.subckt write_driver BL BLB DIN WEP VDD VSS

* data and enable complements
XPINV DIN_N DIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ two data gates of the stacks
XNINV DIN_N DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ two data gates of the stacks
XPWEPN WEP_N WEP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9 $ 9 um of pull-up enable gates
XNWEPN WEP_N WEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22 $ 9 um of pull-up enable gates

* Pull-down stacks. The drawn bitline carries about 125 fF, and a cell that has just read its old
* value onto the high side must be overdriven within the fast-mode pulse at ss and sf.
XNBLBE BLB WEP LOW_BLB VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.42 pd=6.54 ps=6.28 $ drawn bitline, fast-mode pulse at sf
XNBLBD LOW_BLB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.81 pd=6.28 ps=6.54 $ matches the enable device
XNBLE BL WEP LOW_BL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.42 pd=6.54 ps=6.28 $ drawn bitline, fast-mode pulse at sf
XNBLD LOW_BL DIN_N VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.81 pd=6.28 ps=6.54 $ matches the enable device

* Pull-up stacks on the bitline that stays high. While WEP waits for the sections, the cell's
* old low nodes discharge that bitline through both access devices, and without these the flipped
* cell would have to charge it back through its own weak PMOS.
XPBLE BL WEP_N HIGH_BL VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.215 as=0.63 pd=9.54 ps=9.28 $ brings the discharged drawn BL back near VDD inside the pulse
XPBLD HIGH_BL DIN_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.63 as=1.215 pd=9.28 ps=9.54 $ matches the enable device
XPBLBE BLB WEP_N HIGH_BLB VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.215 as=0.63 pd=9.54 ps=9.28 $ brings the discharged drawn BLB back near VDD inside the pulse
XPBLBD HIGH_BLB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.63 as=1.215 pd=9.28 ps=9.54 $ matches the enable device

.ends write_driver

* read data latch with reset

.subckt out_latch OUT OUTB RST_N Q VDD VSS

* reset complement
XPRI RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22 $ 1.7 um of gate and 7 fF of drawn wire
XNRI RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* set side, SET = not(OUTB and HOLD_N or RST)
* SET must rise well inside SAE's high time, through two devices in series and 8 fF of drawn wire
XPS1 SET RST PS VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3402 pd=2.54 ps=3.06 $ drawn wire on SET
XPS2 PS OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3402 pd=2.54 ps=3.06 $ drawn wire on SET
XPS3 PS HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3402 pd=2.54 ps=3.06 $ drawn wire on SET
XNS1 SET OUTB NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=1.12
XNS2 NS HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1134 pd=1.12 ps=1.38
XNS3 SET RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* reset side, HOLD_N = not(SET and OUT and RST_N)
XPH1 HOLD_N SET VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ clears Q within a 0.5 ns RST_N pulse against 8 fF of drawn wire
XPH2 HOLD_N OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ as XPH1
XPH3 HOLD_N RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ as XPH1
XNH1 HOLD_N SET NH1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.14 pd=2.54 ps=2.28 $ three in series, drives the output stage
XNH2 NH1 OUT NH2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.14 pd=2.28 ps=2.28
XNH3 NH2 RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54

* output
XPQ Q HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ kit input plus 20 fF
XNQ Q HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ Q at 0 within 0.3 ns of a 0.5 ns reset at ss

.ends out_latch

# batstore column periphery, each block a tile as wide as the bit cell

source [file join [file dirname [info script]] draw.tcl]

# precharge and equaliser
begin_tile precharge
set_tracks 0 {BL VDD BLB}
set_tracks 1 {PRE_N}
set y [row_y 0 p 1.0]
chain [u 0.80] $y {
    {XPBL p 1.0 0.15 0 0}
    {XPBLB p 1.0 0.15 1 abut}
    {XPEQ p 0.84 0.15 0 0.27}
}
bridge XPBL XPBLB
sd XPBL D BL 0;  sd XPBL S VDD 0;  sd XPBLB D BLB 0
sd XPEQ D BL 0;  sd XPEQ S BLB 0
gate XPBL PRE_N 1;  gate XPEQ PRE_N 1
tie_after XPEQ n VDD 0
# The precharge and write driver wells meet at their common edge, since they would otherwise
# sit closer than the well spacing.
finish_tile {BL full VDD full BLB full VSS full} {BL m3 BLB m3 PRE_N m2 VDD m3} [list [list $y 1.0 bottom -]]

# write driver
begin_tile write_driver
set_tracks 0 {DIN_N VDD WEP_N BL HIGH_BL HIGH_BLB BLB}
set_tracks 1 {DIN WEP WEP_N DIN_N   DIN_N WEP_N VSS BL LOW_BL LOW_BLB BLB}
set_tracks 2 {DIN WEP DIN_N}
set yp [row_y 0 p 4.5]
chain [u 0.80] $yp {
    {XPINV p 1.26 0.15 0 0}
    {XPWEPN p 1.68 0.15 0 0.27}
    {XPBLE p 4.5 0.15 0 0.27}
    {XPBLD p 4.5 0.15 0 0.27}
    {XPBLBD p 4.5 0.15 1 0.27}
    {XPBLBE p 4.5 0.15 1 0.27}
}
set yn [row_y 1 n 3.0]
chain [u 0.80] $yn {
    {XNINV n 0.65 0.15 0 0}
    {XNWEPN n 0.84 0.15 0 0.27}
    {XNBLE n 3.0 0.15 0 0.27}
    {XNBLD n 3.0 0.15 0 0.27}
    {XNBLBD n 3.0 0.15 1 0.27}
    {XNBLBE n 3.0 0.15 1 0.27}
}
foreach {dev d g s} {
    XPINV DIN_N DIN VDD  XPWEPN WEP_N WEP VDD  XPBLE BL WEP_N HIGH_BL  XPBLD HIGH_BL DIN_N VDD
    XPBLBD HIGH_BLB DIN VDD  XPBLBE BLB WEP_N HIGH_BLB
} { sd $dev D $d 0; sd $dev S $s 0; gate $dev $g 1 }
foreach {dev d g s} {
    XNINV DIN_N DIN VSS  XNWEPN WEP_N WEP VSS  XNBLE BL WEP LOW_BL  XNBLD LOW_BL DIN_N VSS
    XNBLBD LOW_BLB DIN VSS  XNBLBE BLB WEP LOW_BLB
} { sd $dev D $d 1; sd $dev S $s 1; gate $dev $g 2 }
tie_after XPBLBE n VDD 0
tie_after XNBLBE p VSS 1
finish_tile {BL full VDD full BLB full VSS full DIN local WEP local DIN_N local WEP_N local} \
    {BL m3 BLB m3 DIN m2 WEP m2 VDD m3 VSS m3} [list [list top - $yp 4.5]]

# sense amplifier. The input pair is split into two fingers a side in two chains, A B and
# B A, so the pair is common-centroid. Each chain ends in dummies shorted to the drain node
# they touch, one on SIDE and one on SIDEB in each chain, so both nodes carry the same load.
begin_tile sense_amp
set_tracks 0 {LATCHB VDD LATCH SIDEB SIDE LATCH_N OUT LATCHB_N OUTB}
set_tracks 1 {LATCH LATCHB SAE LATCH_N LATCHB_N   TAIL VSS SIDEB SIDE LATCHB LATCH}
set_tracks 2 {SAE SIDEB SIDE BL BLB LATCH LATCHB   LATCH_N VSS OUT LATCHB_N OUTB}
set_tracks 3 {LATCH LATCH_N LATCHB LATCHB_N}
set yp [row_y 0 p 1.26]
chain [u 0.80] $yp {
    {XPLB p 0.84 0.15 0 0}
    {XPL p 0.84 0.15 0 0.27}
    {XPROB p 1.26 0.15 0 0.27}
    {XPRO p 1.26 0.15 1 abut}
    {XPRSB p 0.84 0.15 0 0.27}
    {XPRS p 0.84 0.15 1 abut}
    {XPBUF1 p 1.26 0.15 0 0.27}
    {XPBUF2 p 1.26 0.15 0 0.27}
    {XPBUFB1 p 1.26 0.15 0 0.27}
    {XPBUFB2 p 1.26 0.15 0 0.27}
}
bridge XPROB XPRO
bridge XPRSB XPRS
set yn1 [row_y 1 n 2.0]
chain [u 0.80] $yn1 {
    {XNTAIL n 2.0 0.15 0 0}
    {XDUM1 n 1.0 0.30 0 0.27}
    {XNINPA n 1.0 0.30 0 abut}
    {XNINMA n 1.0 0.30 1 abut}
    {XDUM2 n 1.0 0.30 0 abut}
    {XDUM3 n 1.0 0.30 0 0.27}
    {XNINMB n 1.0 0.30 0 abut}
    {XNINPB n 1.0 0.30 1 abut}
    {XDUM4 n 1.0 0.30 0 abut}
    {XNLB n 1.0 0.15 0 0.27}
    {XNL n 1.0 0.15 0 0.27}
}
set yn2 [row_y 2 n 0.65]
chain [u 0.80] $yn2 {
    {XNBUF1 n 0.65 0.15 0 0}
    {XNBUF2 n 0.65 0.15 0 0.27}
    {XNBUFB1 n 0.65 0.15 0 0.27}
    {XNBUFB2 n 0.65 0.15 0 0.27}
}
foreach {dev d g} {XPLB LATCHB LATCH  XPL LATCH LATCHB  XPBUF1 LATCH_N LATCH  XPBUF2 OUT LATCH_N
                   XPBUFB1 LATCHB_N LATCHB  XPBUFB2 OUTB LATCHB_N} {
    sd $dev D $d 0; sd $dev S VDD 0; gate $dev $g 1
}
sd XPROB D LATCHB 0;  sd XPROB S VDD 0;  sd XPRO D LATCH 0;  gate XPROB SAE 1
sd XPRSB D SIDEB 0;   sd XPRSB S VDD 0;  sd XPRS D SIDE 0;   gate XPRSB SAE 1
tie_after XPBUFB2 n VDD 0

sd XNTAIL D TAIL 1;  sd XNTAIL S VSS 1;  gate XNTAIL SAE 2
sd XNINPA D SIDEB 1;  sd XNINPA S TAIL 1;  sd XNINMA D SIDE 1
sd XNINMB D SIDE 1;   sd XNINMB S TAIL 1;  sd XNINPB D SIDEB 1
gate XNINPA BL 2;  gate XNINPB BL 2;  gate XNINMA BLB 2;  gate XNINMB BLB 2
foreach {dev net} {XDUM1 SIDEB  XDUM2 SIDE  XDUM3 SIDE  XDUM4 SIDEB} {
    sd $dev D $net 1; sd $dev S $net 1; gate $dev $net 2
}
sd XNLB D LATCHB 1;  sd XNLB S SIDEB 1;  gate XNLB LATCH 2
sd XNL D LATCH 1;    sd XNL S SIDE 1;    gate XNL LATCHB 2
tie_after XNL p VSS 1

foreach {dev d g} {XNBUF1 LATCH_N LATCH  XNBUF2 OUT LATCH_N  XNBUFB1 LATCHB_N LATCHB  XNBUFB2 OUTB LATCHB_N} {
    sd $dev D $d 2; sd $dev S VSS 2; gate $dev $g 3
}
tie_after XNBUFB2 p VSS 2
finish_tile {
    BL full VDD full BLB full VSS full LATCH local LATCHB local SIDE local SIDEB local SAE local
    LATCH_N local LATCHB_N local OUT down OUTB down
} {BL m3 BLB m3 SAE m2 OUT m3 OUTB m3 VDD m3 VSS m3} [list [list $yp 1.26]]

# output latch with reset
begin_tile out_latch
set_tracks 0 {RST VDD SET PS HOLD_N Q}
set_tracks 1 {RST_N RST OUTB HOLD_N SET OUT   RST VSS SET NS HOLD_N NH1 NH2 Q}
set_tracks 2 {RST_N OUTB HOLD_N RST SET OUT}
set yp [row_y 0 p 1.26]
chain [u 0.80] $yp {
    {XPRI p 0.84 0.15 0 0}
    {XPS1 p 1.26 0.15 0 0.27}
    {XPS2 p 1.26 0.15 0 0.27}
    {XPS3 p 1.26 0.15 0 0.27}
    {XPH1 p 1.26 0.15 0 0.27}
    {XPH2 p 1.26 0.15 0 0.27}
    {XPH3 p 1.26 0.15 0 0.27}
    {XPQ p 1.26 0.15 0 0.27}
}
set yn [row_y 1 n 1.26]
chain [u 0.80] $yn {
    {XNRI n 0.42 0.15 0 0}
    {XNS1 n 0.42 0.15 0 0.27}
    {XNS2 n 0.42 0.15 0 0.27}
    {XNS3 n 0.42 0.15 0 0.27}
    {XNH1 n 1.0 0.15 0 0.27}
    {XNH2 n 1.0 0.15 0 0.27}
    {XNH3 n 1.0 0.15 0 0.27}
    {XNQ n 1.26 0.15 0 0.27}
}
foreach {dev d g s} {
    XPRI RST RST_N VDD  XPS1 SET RST PS  XPS2 PS OUTB VDD  XPS3 PS HOLD_N VDD
    XPH1 HOLD_N SET VDD  XPH2 HOLD_N OUT VDD  XPH3 HOLD_N RST_N VDD  XPQ Q HOLD_N VDD
} { sd $dev D $d 0; sd $dev S $s 0; gate $dev $g 1 }
foreach {dev d g s} {
    XNRI RST RST_N VSS  XNS1 SET OUTB NS  XNS2 NS HOLD_N VSS  XNS3 SET RST VSS
    XNH1 HOLD_N SET NH1  XNH2 NH1 OUT NH2  XNH3 NH2 RST_N VSS  XNQ Q HOLD_N VSS
} { sd $dev D $d 1; sd $dev S $s 1; gate $dev $g 2 }
tie_after XPQ n VDD 0
tie_after XNQ p VSS 1
finish_tile {
    VDD full VSS full Q local RST local SET local HOLD_N local RST_N local OUT up OUTB up
} {OUT m3 OUTB m3 RST_N m2 Q m3 VDD m3 VSS m3} [list [list $yp 1.26]]

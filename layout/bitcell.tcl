# batstore bit-cell tile, 28 devices in five rows

source [file join [file dirname [info script]] draw.tcl]

begin_tile bitcell

# Spines of the storage nodes and CK. The order keeps each net's jogs short, so most tracks
# carry two or three nets.
array set slot {Q 5 QB 6 QN 7 QNB 8 QPB 9 Q2 10 CK 11 QB2 12 QP 13}

# Sources and drains rise in metal 1 to the channel above their row and gates drop in local
# interconnect to the channel below. A net's gates and drains share its track. The order of the
# tracks keeps every riser clear of the gate pads on the tracks it passes.
set_tracks 0 {Q+QB VDD}
set_tracks 1 {VDD QB+CK+QB2 QPB+Q QP Q2}
set_tracks 2 {QP Q QB+BL Q2 QB2 VSS BLB+QPB}
set_tracks 3 {CK Q2+Q+QNB CKB VSS QB+QN QB2}
set_tracks 4 {QN+QNB VSS+Q2+QB2 Q QB}
set_tracks 5 {QN+QNB}
set port_channel(CK) 3
set port_channel(CKB) 3

# row A: long state-redundant pull-ups
set yA [row_y 0 p 0.42]
chain [u 3.09] $yA {
    {P6 p 0.42 4.0 0 0}
    {P2 p 0.42 4.0 1 abut}
}

# row B: core pull-ups and the p-section, which shares one diffusion from MP0 to MP3
set yB [row_y 1 p 0.42]
chain [u 2.3] $yB {
    {MP1 p 0.42 0.25 0 0}
    {MP2 p 0.42 0.25 1 abut}
    {MP0 p 0.42 0.25 0 0.27}
    {P3 p 0.42 0.40 1 abut}
    {P1B p 0.42 0.40 1 abut}
    {P1 p 0.42 0.40 1 abut}
    {P4 p 0.42 0.40 0 abut}
    {P4B p 0.42 0.40 0 abut}
    {P5 p 0.42 0.40 0 abut}
    {MP3 p 0.42 0.25 1 abut}
}

# row C: access devices and core pull-downs, every gate in the same direction
set yC [row_y 2 n 1.0]
chain [u 0.75] $yC {
    {MN0 n 1.0 0.15 1 0}
    {XA n 0.65 0.20 0 0.27}
    {XC n 0.65 0.20 1 abut}
    {MN2 n 1.0 0.15 0 0.27}
    {MN3 n 1.0 0.15 1 0.27}
    {XD n 0.65 0.20 0 0.27}
    {XB n 0.65 0.20 1 abut}
    {MN1 n 1.0 0.15 0 0.27}
}
bridge XA XC
bridge XD XB

# row D: the n-section in one diffusion
set yD [row_y 3 n 0.42]
chain [u 4.9] $yD {
    {N3 n 0.42 0.60 1 0}
    {N1B n 0.42 0.60 1 abut}
    {N1 n 0.42 0.60 1 abut}
    {N4 n 0.42 0.60 0 abut}
    {N4B n 0.42 0.60 0 abut}
    {N5 n 0.42 0.60 0 abut}
}

# row E: long state-redundant pull-downs
set yE [row_y 4 n 0.42]
chain [u 2.74] $yE {
    {N6 n 0.42 4.0 0 0}
    {N2 n 0.42 4.0 1 abut}
}

# wiring
sd P6 D Q 0;  sd P6 S VDD 0;  sd P2 D QB 0
gate P6 QP 1; gate P2 QPB 1

foreach {dev d g} {MP1 QB Q  MP2 Q2 QB  MP0 Q QB2  MP3 QB2 Q2} { sd $dev D $d 1; gate $dev $g 2 }
foreach dev {MP1 MP0 MP3} { sd $dev S VDD 1 }
sd P3 D QPB 1;  sd P1 D CK 1;  sd P5 D QP 1
foreach {dev g} {P3 QP  P1B Q2  P1 Q  P4 QB  P4B QB2  P5 QPB} { gate $dev $g 2 }
tie n [expr {[lindex $terminal(MP1,D) 0] - [u 0.62]}] $yB VDD 1

foreach {dev d s g} {MN0 Q VSS QB  MN2 Q2 VSS QB2  MN3 QB2 VSS Q  MN1 QB VSS Q2} {
    sd $dev D $d 2; sd $dev S $s 2; gate $dev $g 3
}
foreach {dev d s} {XA Q BL  XC Q2 BL  XD QB2 BLB  XB QB BLB} { sd $dev D $d 2 }
sd XA S BL 2;  sd XD S BLB 2
gate XA CK 3; gate XD CK 3

sd N3 D QNB 3;  sd N3 S VSS 3;  sd N1 D CKB 3;  sd N5 D QN 3;  sd N5 S VSS 3
foreach {dev g} {N3 QN  N1B Q2  N1 Q  N4 QB  N4B QB2  N5 QNB} { gate $dev $g 4 }
tie p [expr {[lindex $terminal(N3,S) 0] - [u 0.62]}] $yD VSS 3

sd N6 D Q 4;  sd N6 S VSS 4;  sd N2 D QB 4
gate N6 QN 5; gate N2 QNB 5

finish_tile {
    BL full VDD full BLB full VSS full
    Q local QB local Q2 local QB2 local QP local QPB local QN local QNB local CK local
} {BL m3 BLB m3 CK m2 CKB m2 VDD m3 VSS m3} [list [list $yA 0.42 $yB 0.42]] {Q QB Q2 QB2 QP QPB QN QNB}

# batstore bit-cell tile, 28 devices in five rows

source [file join [file dirname [info script]] draw.tcl]

begin_tile bitcell

# Sources and drains rise in metal 1 to the channel above their row and gates drop in local
# interconnect to the channel below. Each channel lists the gates of the row above first, then
# the sources and drains of the row below, so no metal 1 riser ever passes a gate pad.
set_tracks 0 {Q+QB VDD}
set_tracks 1 {QP QPB   Q+QP VDD QB Q2 QB2 QPB CK}
set_tracks 2 {QB2 Q QB Q2 QP QPB   BL+BLB Q Q2 QB QB2 VSS}
set_tracks 3 {CK QB Q2 QB2 Q   QNB VSS QN CKB}
set_tracks 4 {QN QNB Q+QB Q2 QB2   Q+QB VSS}
set_tracks 5 {QN QNB}

# row A: long state-redundant pull-ups
set yA [row_y 0 p 0.42]
chain [u 2.69] $yA {
    {P6 p 0.42 4.0 0 0}
    {P2 p 0.42 4.0 1 abut}
}

# row B: core pull-ups, p-section latch and set stacks
set yB [row_y 1 p 0.42]
chain [u 0.815] $yB {
    {MP0 p 0.42 0.25 0 0}
    {MP1 p 0.42 0.25 1 abut}
    {MP2 p 0.42 0.25 0 0.27}
    {MP3 p 0.42 0.25 1 abut}
    {P3 p 0.42 0.40 0 0.27}
    {P5 p 0.42 0.40 1 abut}
    {P1 p 0.42 0.40 0 0.27}
    {P1B p 0.42 0.40 0 abut}
    {P4 p 0.42 0.40 0 0.27}
    {P4B p 0.42 0.40 0 abut}
}

# row C: access devices and core pull-downs, every gate in the same direction
set yC [row_y 2 n 1.0]
chain [u 0.79] $yC {
    {XA n 0.65 0.20 0 0}
    {XC n 0.65 0.20 1 abut}
    {XB n 0.65 0.20 0 0.27}
    {XD n 0.65 0.20 1 abut}
    {MN0 n 1.0 0.15 0 0.27}
    {MN1 n 1.0 0.15 0 0.27}
    {MN2 n 1.0 0.15 0 0.27}
    {MN3 n 1.0 0.15 0 0.27}
}
bridge XA XC
bridge XB XD

# row D: n-section latch and set stacks
set yD [row_y 3 n 0.42]
chain [u 0.99] $yD {
    {N3 n 0.42 0.60 0 0}
    {N5 n 0.42 0.60 1 abut}
    {N1 n 0.42 0.60 0 0.27}
    {N1B n 0.42 0.60 0 abut}
    {N4 n 0.42 0.60 0 0.27}
    {N4B n 0.42 0.60 0 abut}
}

# row E: long state-redundant pull-downs
set yE [row_y 4 n 0.42]
chain [u 2.69] $yE {
    {N6 n 0.42 4.0 0 0}
    {N2 n 0.42 4.0 1 abut}
}

# wiring
sd P6 D Q 0;  sd P6 S VDD 0;  sd P2 D QB 0
gate P6 QP 1; gate P2 QPB 1

foreach {dev d g s} {MP0 Q QB2 VDD  MP1 QB Q VDD  MP2 Q2 QB VDD  MP3 QB2 Q2 VDD
                     P3 QPB QP VDD  P5 QP QPB VDD} {
    sd $dev D $d 1; sd $dev S $s 1; gate $dev $g 2
}
sd P1 D CK 1;  gate P1 Q 2;  gate P1B Q2 2;  sd P1B S QPB 1
sd P4 D CK 1;  gate P4 QB 2; gate P4B QB2 2; sd P4B S QP 1
tie_after P4B n VDD 1

foreach {dev d s} {XA Q BL  XC Q2 BL  XB QB BLB  XD QB2 BLB} { sd $dev D $d 2; sd $dev S $s 2 }
gate XA CK 3; gate XB CK 3
foreach {dev d g} {MN0 Q QB  MN1 QB Q2  MN2 Q2 QB2  MN3 QB2 Q} {
    sd $dev D $d 2; sd $dev S VSS 2; gate $dev $g 3
}

foreach {dev d g} {N3 QNB QN  N5 QN QNB} { sd $dev D $d 3; sd $dev S VSS 3; gate $dev $g 4 }
sd N1 D CKB 3;  gate N1 Q 4;  gate N1B Q2 4;  sd N1B S QNB 3
sd N4 D CKB 3;  gate N4 QB 4; gate N4B QB2 4; sd N4B S QN 3
tie_after N4B p VSS 3

sd N6 D Q 4;  sd N6 S VSS 4;  sd N2 D QB 4
gate N6 QN 5; gate N2 QNB 5

finish_tile {
    BL full VDD full BLB full VSS full
    Q local QB local Q2 local QB2 local QP local QPB local QN local QNB local CK local
} {BL m3 BLB m3 CK m2 CKB m2 VDD m3 VSS m3} [list [list $yA 0.42 $yB 0.42]] {Q QB Q2 QB2 QP QPB QN QNB}

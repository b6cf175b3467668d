# batstore column: 16 bit-cell tiles above the precharge, write driver, sense amplifier and
# output latch. Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl

# A failure anywhere must stop make, so the whole script runs under catch.
if {[catch {
    set out build/layout
    file mkdir $out
    set here [file dirname [info script]]
    source [file join $here bitcell.tcl]
    source [file join $here periphery.tcl]

    proc height_of {cell} {
        load $cell -silent
        return [expr {-[lindex [property FIXED_BBOX] 1]}]
    }

    # A label of the top cell sits on a patch of the top cell's own metal over the tile's.
    proc top_label {name instance net {port 0}} {
        global origin cell_of port_at
        lassign $port_at($cell_of($instance),$net) layer x y
        set y [expr {$origin($instance) + $y}]
        if {$layer eq "m3"} {
            patch m3 [expr {$x - 31}] $y 68 68
        } else {
            patch m2 $x $y 52 52
        }
        label_at $name $layer $x $y $port
    }

    # tiles, top to bottom
    load column -silent
    set y 0
    set placement {}
    for {set row 15} {$row >= 0} {incr row -1} { lappend placement xcell$row bitcell }
    lappend placement XPRE precharge XWD write_driver XSA sense_amp XOUT out_latch
    foreach {instance cell} $placement {
        set height [height_of $cell]
        load column -silent
        box values 0 0 0 0
        getcell $cell child 0 0 parent 0 [um $y]
        identify $instance
        select clear
        set origin($instance) $y
        set cell_of($instance) $cell
        set y [expr {$y - $height}]
    }
    load column -silent

    # ports, in the schematic's order
    set ports {BL xcell0 BL BLB xcell0 BLB}
    for {set row 0} {$row < 16} {incr row} { lappend ports CK$row xcell$row CK }
    for {set row 0} {$row < 16} {incr row} { lappend ports CKB$row xcell$row CKB }
    lappend ports PRE_N XPRE PRE_N WEP XWD WEP DIN XWD DIN SAE XSA SAE RST_N XOUT RST_N Q XOUT Q \
        VDD XOUT VDD VSS XOUT VSS
    set index 1
    foreach {name instance net} $ports {
        top_label $name $instance $net 1
        port $name index $index
        incr index
    }

    # storage nodes of every row, which the strike, mismatch and reset benches probe and hold
    foreach row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        foreach net {Q QB Q2 QB2 QP QPB QN QNB} { top_label xcell${row}_$net xcell$row $net }
    }
    property FIXED_BBOX "0 $y $tile_width 0"
    puts "column: [expr {$tile_width / 200.0}] um by [expr {-$y / 200.0}] um"

    # write everything under build/layout
    cd $out
    foreach cell {bitcell precharge write_driver sense_amp out_latch column} {
        load $cell -silent
        gds write $cell
    }
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} { load $cell -silent; save $cell }
    }
} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt

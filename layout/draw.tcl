# Drawing helpers shared by the bit-cell tile, the periphery and the column

# Metal 3 spine slots, 0.64 um apart from the left edge. The first five carry the column's
# bitlines and supplies through every block, each bitline between a VSS and a VDD spine so both
# see the same neighbours. OUT and OUTB pass from the sense amplifier into the output latch.
array set slot {
    VSS {0 4} BL 1 VDD 2 BLB 3
    DIN 5 WEP 6 DIN_N 7 WEP_N 8
    LATCH 5 LATCHB 6 SIDE 7 SIDEB 8 SAE 9 LATCH_N 10 LATCHB_N 11 OUT 12 OUTB 13
    Q 5 RST 6 SET 7 HOLD_N 8 RST_N 9
}
set tile_width 2062
set left_margin 80

# The kit's search path holds SRAM macro cells with the same names as ours (write_driver,
# sense_amp, nfet_w042_l015 and more), so every cell here is made in memory from scratch.
path search .

# Coordinates are integers in Magic's internal unit (5 nm), so everything stays on the grid.
proc u {um} { return [expr {int(round($um * 200.0))}] }
proc um {units} { return [format %.3fum [expr {$units / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square centred on a point, w and h in units
proc patch {layer x y w h} {
    set hw [expr {$w / 2}]
    set hh [expr {$h / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x - $hw + $w}] [expr {$y - $hh + $h}]
}

# contacts with the metal around them
proc mcon_at {x y} {
    patch li $x $y 34 34
    patch mcon $x $y 34 34
    patch m1 $x $y 46 58
}
proc via1_at {x y} {
    patch via1 $x $y 52 52
    patch m1 $x $y 64 52
    patch m2 $x $y 64 52
}
proc via2_at {x y} {
    patch via2 $x $y 56 56
    patch m2 $x $y 74 56
    patch m3 $x $y 68 68
}

# taps: nwell tie (n) or substrate tie (p), with an mcon on top
proc tap_at {kind x y} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    patch $diff $x $y 82 82
    patch $cont $x $y 34 34
    patch li $x $y 66 34
    mcon_at $x $y
}

# One cell per device size, drawn by the kit's generator with no guard ring and no metal;
# the gate has one poly contact, below the channel.
proc device_cell {kind w l} {
    global gate_offset
    set name [format "batstore_%sfet_w%03d_l%03d" $kind [expr {int(round($w * 100))}] [expr {int(round($l * 100))}]]
    if {[info exists gate_offset($name)]} { return $name }
    load $name -silent
    set params [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
    dict set params w $w
    dict set params l $l
    foreach {key value} {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1} {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__${kind}fet_01v8_draw $params
    box values -50um -50um 50um 50um
    select area ${kind}fet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set gate_offset($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    return $name
}

# Place a device with its gate centred on (x, y). Records its terminals: D on the left and S on
# the right unless flipped, G at the poly contact below.
proc device {name kind w l x y {flip 0}} {
    global gate_offset terminal
    set cell [device_cell $kind $w $l]
    load $::tile -silent
    lassign $gate_offset($cell) ox oy
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [expr {$x - $ox}]] [um [expr {$y - $oy}]]
    if {$flip} { sideways }
    identify $name
    select clear
    set t [u [expr {$l / 2.0 + 0.145}]]
    if {$flip} { set t [expr {-$t}] }
    set gate_to_contact [expr {$kind eq "n" ? 0.275 : 0.32}]
    set terminal($name,D) [list [expr {$x - $t}] $y]
    set terminal($name,S) [list [expr {$x + $t}] $y]
    set terminal($name,G) [list $x [expr {$y - [u [expr {$w / 2.0 + $gate_to_contact}]]}]]
}

# x of the next device in a row: abutted (sharing the facing contact) or with a diffusion gap
proc next_x {x l_left l_right {gap 0.27}} {
    set t [expr {$l_left / 2.0 + $l_right / 2.0 + 0.29}]
    if {$gap ne "abut"} { set t [expr {$t + 0.29 + $gap}] }
    return [expr {$x + [u $t]}]
}

# Channels and tracks. A track holds one or more nets whose spans must not overlap; tracks are
# numbered from the top of their channel at a 0.42 um pitch.
proc track_y {channel index} {
    global channel_top
    return [expr {$channel_top($channel) - $index * 84}]
}

# A net may hold a track in both groups of a channel: gates take its first, sources and
# drains its last.
proc track_of {channel net {which first}} {
    global tracks
    set found {}
    set index 0
    foreach nets $tracks($channel) {
        if {$net in $nets} { lappend found $index }
        incr index
    }
    if {$found eq ""} { error "net $net has no track in channel $channel" }
    return [lindex $found [expr {$which eq "first" ? 0 : "end"}]]
}

# Source or drain up to its net's track, in metal 1
proc sd {dev term net channel} {
    global terminal joins
    lassign $terminal($dev,$term) x y
    set index [track_of $channel $net last]
    set ty [track_y $channel $index]
    if {$ty < $y} { error "$dev $term: track of $net lies below the device" }
    mcon_at $x $y
    rect m1 [expr {$x - 14}] $y [expr {$x + 14}] $ty
    via1_at $x $ty
    lappend joins($channel,$index,$net) $x
    lappend ::risers($channel) [list $x $index $net]
}

# Gate down to its net's track, in local interconnect
proc gate {dev net channel} {
    global terminal joins
    lassign $terminal($dev,G) x y
    set index [track_of $channel $net first]
    set ty [track_y $channel $index]
    if {$ty > $y} { error "$dev gate: track of $net lies above its poly contact" }
    rect li [expr {$x - 17}] [expr {$y + 17}] [expr {$x + 17}] [expr {$ty - 17}]
    mcon_at $x $ty
    via1_at $x $ty
    lappend joins($channel,$index,$net) $x
    lappend ::pads($channel) [list $x $index $net]
}

# A tie, wired like a source
proc tie {kind x y net channel} {
    global joins
    tap_at $kind $x $y
    set index [track_of $channel $net last]
    set ty [track_y $channel $index]
    rect m1 [expr {$x - 14}] $y [expr {$x + 14}] $ty
    via1_at $x $ty
    lappend joins($channel,$index,$net) $x
    lappend ::risers($channel) [list $x $index $net]
}

# A riser passes every track below its own. Where a gate's pad sits on one of those tracks,
# the two must keep metal 1 spacing, because a net's gates and drains may share a track.
proc check_risers {} {
    foreach channel [array names ::risers] {
        if {![info exists ::pads($channel)]} { continue }
        foreach riser $::risers($channel) {
            lassign $riser x index net
            foreach pad $::pads($channel) {
                lassign $pad px pindex pnet
                if {$pnet ne $net && $pindex > $index && abs($px - $x) < 74} {
                    error "channel $channel: riser of $net at [um $x] passes the gate pad of $pnet"
                }
            }
        }
    }
}

# Joins of one net on one track that sit closer than metal 1 spacing allows are merged in
# metal 1. No riser of another net may pass through the merged stretch.
proc metal1_gaps {channel index net xs} {
    set gaps {}
    set own {}
    foreach list {::risers ::pads} {
        if {![info exists ${list}($channel)]} { continue }
        foreach item [set ${list}($channel)] {
            lassign $item x i n
            if {$i == $index && $n eq $net} { lappend own $x }
        }
    }
    set xs [lsort -integer -unique $own]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a >= 100} { continue }
        if {[info exists ::risers($channel)]} {
            foreach riser $::risers($channel) {
                lassign $riser x rindex rnet
                if {$rnet ne $net && $rindex < $index && $x > $a - 74 && $x < $b + 74} {
                    error "channel $channel track $index: riser of $rnet at [um $x] crosses $net"
                }
            }
        }
        lappend gaps $a $b
    }
    return $gaps
}

# Metal 2 along each track from its first to its last join, with a via to the net's spine
proc draw_tracks {} {
    global tracks joins spine
    check_risers
    foreach channel [array names tracks] {
        set index 0
        foreach nets $tracks($channel) {
            set ty [track_y $channel $index]
            set spans {}
            foreach net $nets {
                if {![info exists joins($channel,$index,$net)]} { error "net $net on channel $channel track $index has no joins" }
                set xs $joins($channel,$index,$net)
                if {[info exists spine($net)]} {
                    foreach x $spine($net) {
                        lappend xs $x
                        via2_at $x $ty
                    }
                    lappend spine_y($net) $ty
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 37}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 37}]
                foreach span $spans {
                    lassign $span a b other
                    if {$x1 < $b + 28 && $x2 > $a - 28} { error "channel $channel track $index: $net overlaps $other" }
                }
                foreach {a b} [metal1_gaps $channel $index $net $xs] {
                    rect m1 $a [expr {$ty - 26}] $b [expr {$ty + 26}]
                }
                lappend spans [list $x1 $x2 $net]
                if {[info exists ::show_spans]} { puts "spans $::tile $channel $index $net [um $x1] [um $x2]" }
                rect m2 $x1 [expr {$ty - 26}] $x2 [expr {$ty + 26}]
            }
            incr index
        }
    }
    return [array get spine_y]
}

proc begin_tile {name} {
    global tile terminal joins tracks channel_top spine previous_row
    set tile $name
    load $tile -silent
    foreach array {terminal joins tracks channel_top spine ::risers ::pads ::port_channel} { array unset $array }
    set channel_top(0) -46
    set previous_row {}
}

# Tracks of a channel, top to bottom; nets joined by "+" share a track (Q+BL).
proc set_tracks {channel nets} {
    global tracks
    set tracks($channel) [lmap net $nets { split $net + }]
}

proc channel_bottom {channel} {
    global tracks
    return [track_y $channel [expr {[llength $tracks($channel)] - 1}]]
}

# Centre line of the row under a channel. It sits low enough for its risers to reach the
# channel, and clear of the row above (poly and contacts, or the n-well edge when the kind
# changes). Sets the top of the channel below it from the row's widest device.
proc row_y {channel kind wmax} {
    global previous_row channel_top
    set y [expr {[channel_bottom $channel] - 90}]
    if {$previous_row ne ""} {
        lassign $previous_row py pkind pw
        set half [u [expr {$wmax / 2.0}]]
        if {$pkind eq $kind} {
            # poly contact pad, poly spacing, gate end beyond the diffusion
            set limit [expr {$py - [contact_drop $pkind $pw] - [u [expr {0.165 + 0.21 + 0.13}]] - $half}]
        } else {
            if {$kind eq "n"} {
                set limit [expr {$py - [contact_drop p $pw] - [u [expr {0.37 + 0.34 + 0.02}]] - $half}]
            } else {
                set limit [expr {$py - [u [expr {$pw / 2.0 + 0.34 + 0.30 + 0.02}]] - $half}]
            }
        }
        set y [expr {min($y, $limit)}]
    }
    set channel_top([expr {$channel + 1}]) [expr {$y - [contact_drop $kind $wmax]}]
    set previous_row [list $y $kind $wmax]
    return $y
}

proc contact_drop {kind w} { return [u [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]] }

# Place a chain of devices from x, left to right. Each entry is
# {name kind w l flip join}, join being "abut" or a diffusion gap in um.
proc chain {x y devices} {
    set previous_l ""
    foreach entry $devices {
        lassign $entry name kind w l flip join
        if {$previous_l ne ""} { set x [next_x $x $previous_l $l $join] }
        device $name $kind $w $l $x $y $flip
        set previous_l $l
    }
    return $x
}

# The gates of an abutted pair on one net share a single poly contact.
proc bridge {left right} {
    global terminal
    set xl [lindex $terminal($left,G) 0]
    lassign $terminal($right,G) xr yg
    rect poly [expr {$xl - 33}] [expr {$yg - 33}] [expr {$xr + 33}] [expr {$yg + 33}]
    rect li [expr {$xl - 33}] [expr {$yg - 17}] [expr {$xr + 33}] [expr {$yg + 17}]
}

# A tie beside the last device of a row
proc tie_after {dev kind net channel} {
    global terminal
    lassign $terminal($dev,S) xs y
    lassign $terminal($dev,D) xd
    set x [expr {max($xs, $xd) + [u [expr {0.145 + 0.27 + 0.205}]]}]
    tie $kind $x $y $net $channel
    return $x
}

# x of each of a net's spines
proc spine_x {net} {
    global slot left_margin
    return [lmap index $slot($net) { expr {$left_margin + 34 + $index * 128} }]
}

proc label_at {net layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}

# Spines, tracks, wells, labels and the abutment box. spines: {net extent}, extent one of
# full (tile top to bottom), down (lowest track to the bottom), up (top to the highest
# track) or local. ports: {net layer}; an m2 port runs across the tile on its track.
# nwell_rows: groups of {y w ...}, one n-well over each group of p rows; "top -" or "bottom -"
# carries a group's well to that edge of the tile. The well reaches below the gate contacts
# because the generator draws each device's own well around them too.
proc finish_tile {spines ports nwell_rows {inner_labels {}}} {
    global spine joins tile_width tracks
    set bottom [expr {[channel_bottom [expr {[llength [array names tracks]] - 1}]] - 46}]
    foreach {net extent} $spines { set spine($net) [spine_x $net] }
    foreach {net layer} $ports {
        if {$layer ne "m2"} { continue }
        foreach channel [array names tracks] {
            if {[info exists ::port_channel($net)] && $::port_channel($net) != $channel} { continue }
            set index 0
            foreach nets $tracks($channel) {
                if {$net in $nets} { lappend joins($channel,$index,$net) 0 $tile_width }
                incr index
            }
        }
    }
    array set spine_y [draw_tracks]
    foreach {net extent} $spines {
        set ys [expr {[info exists spine_y($net)] ? $spine_y($net) : {}}]
        switch $extent {
            full  { set y1 $bottom; set y2 0 }
            down  { set y1 $bottom; set y2 [expr {[tcl::mathfunc::max {*}$ys] + 34}] }
            up    { set y1 [expr {[tcl::mathfunc::min {*}$ys] - 34}]; set y2 0 }
            local { set y1 [expr {[tcl::mathfunc::min {*}$ys] - 34}]; set y2 [expr {[tcl::mathfunc::max {*}$ys] + 34}] }
        }
        foreach x $spine($net) { rect m3 [expr {$x - 34}] $y1 [expr {$x + 34}] $y2 }
    }
    foreach group $nwell_rows {
        set top {}
        set low {}
        foreach {y w} $group {
            switch $y {
                top     { lappend top 0 }
                bottom  { lappend low $bottom }
                default {
                    lappend top [expr {$y + [u [expr {$w / 2.0 + 0.35}]]}]
                    lappend low [expr {$y - [contact_drop p $w] - [u 0.37]}]
                }
            }
        }
        rect nwell 0 [tcl::mathfunc::max {*}$top] $tile_width [tcl::mathfunc::min {*}$low]
    }
    set index 1
    foreach {net layer} $ports {
        if {$layer eq "m3"} {
            set x [expr {[lindex $spine($net) 0] + 31}]
            set y [expr {[info exists spine_y($net)] ? [lindex $spine_y($net) 0] : $bottom / 2}]
        } else {
            if {[info exists ::port_channel($net)]} {
                set channel $::port_channel($net)
            } else {
                set channel [lindex [lsort -integer [lmap key [array names joins *,$net] { lindex [split $key ,] 0 }]] end]
            }
            set x 30
            set y [track_y $channel [track_of $channel $net]]
        }
        label_at $net $layer $x $y 1
        set ::port_at($::tile,$net) [list $layer $x $y]
        port $net index $index
        incr index
    }
    foreach net $inner_labels {
        set x [expr {[lindex $spine($net) 0] + 31}]
        label_at $net m3 $x [lindex $spine_y($net) 0]
        set ::port_at($::tile,$net) [list m3 $x [lindex $spine_y($net) 0]]
    }
    property FIXED_BBOX "0 $bottom $tile_width 0"
    puts "$::tile: [expr {$tile_width / 200.0}] um by [expr {-$bottom / 200.0}] um"
    return [array get spine_y]
}

#!/usr/bin/env tclsh
# Figures of a mismatch run from its waveform and offset files: margin_mv, write_ratio
# Usage: tclsh benches/mismatch_post.tcl [WAVES OFFSETS], with the supply in SIGNOFF_VDD (default mismatch.dat and offset.dat in SIGNOFF_DIR)

namespace eval mismatch {
    # op, word and bit 0 of the data, one entry for each clock edge of the bench
    variable cycles {
        {W 0  1}
        {W 15 0}
        {R 0  1}
        {R 15 0}
    }
}

source [file join [file dirname [info script]] waves.tcl]

proc fail {message} {
    puts stderr "mismatch_post: $message"
    exit 1
}

proc column {waves name} {
    if {[catch {waves::column $waves $name} values]} { fail $values }
    return $values
}

proc sample {times values t} {
    if {[catch {waves::sample $times $values $t} value]} { fail $value }
    return $value
}

proc crossings {times values level direction {from -1e99} {to 1e99}} {
    return [waves::crossings $times $values $level $direction $from $to]
}

proc difference {a b} {
    set result {}
    foreach x $a y $b { lappend result [expr {$x - $y}] }
    return $result
}

# Offsets of column 0's own amplifier, from the deck's offset file: a header line, then one name
# and value a line. offset_one is the split BL - BLB above which it reads a one with BL at VDD,
# and offset_zero the split BLB - BL above which it reads a zero with BLB at VDD, in V, each
# decided within the SAE pulse. An amplifier that never decides, or decides one way only, ends
# a search at the end of its range.
proc offsets {path} {
    if {![file readable $path]} { fail "no offset file $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "sense_amp_offset"} { fail "offset file $path has no sense_amp_offset header" }
    set names {search_range offset_one offset_zero}
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\S+)\s+(\S+)$} [string trim $line] -> name value]} { fail "unreadable line '$line' in $path" }
        if {$name ni $names || [dict exists $values $name]} { fail "unexpected or repeated '$name' in $path" }
        if {![string is double -strict $value]} { fail "bad $name '$value' in $path" }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} { fail "no $name in $path" }
    }
    set range [dict get $values search_range]
    if {$range <= 0 || $range > 1} { fail "bad search range $range in $path" }
    foreach name {offset_one offset_zero} {
        if {abs([dict get $values $name]) >= $range - 0.004} { fail "$name [dict get $values $name] is at the end of the search range" }
    }
    return [list [dict get $values offset_one] [dict get $values offset_zero]]
}

# clock edges by count, so the period is not needed
proc edges {waves vdd} {
    set times [column $waves time]
    set found [crossings $times [column $waves clk] [expr {$vdd / 2.0}] rise]
    if {[llength $found] < [llength $mismatch::cycles]} { fail "[llength $found] clock edges, the pattern needs [llength $mismatch::cycles]" }
    return $found
}

# {cycle op word bit edge next} for every cycle, from its clock edge to the next one
proc windows {waves vdd} {
    set times [column $waves time]
    set clock_edges [edges $waves $vdd]
    set result {}
    set k 0
    foreach cycle $mismatch::cycles {
        lassign $cycle op word bit
        set edge [lindex $clock_edges $k]
        set next [expr {$k + 1 < [llength $clock_edges] ? [lindex $clock_edges [expr {$k + 1}]] : [lindex $times end]}]
        lappend result $k $op $word $bit $edge $next
        incr k
    }
    return $result
}

# worst read margin: split at SAE past the amplifier's offset for the value read
proc margin {waves vdd offset_one offset_zero} {
    set times [column $waves time]
    set sae [column $waves xdut.sae]
    set split [difference [column $waves xdut.bl0] [column $waves xdut.blb0]]
    set worst {}
    foreach {k op word bit edge next} [windows $waves $vdd] {
        if {$op ne "R"} continue
        set rise [lindex [crossings $times $sae [expr {$vdd / 2.0}] rise $edge $next] 0]
        if {$rise eq ""} { fail "no SAE in the read of cycle $k" }
        set level [sample $times $split $rise]
        set value [expr {$bit ? $level - $offset_one : -$level - $offset_zero}]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { fail "no read in the pattern" }
    return $worst
}

# Worst write: time from the row's CK rising through 50% to Q and QB crossing, over the CK
# high time. A write that finds the cell already at its value, or undecided after power-up,
# has no flip and is left out. A cell that never flips counts up to the next clock edge.
proc write_ratio {waves vdd} {
    set times [column $waves time]
    set half [expr {$vdd / 2.0}]
    set worst {}
    foreach {k op word bit edge next} [windows $waves $vdd] {
        if {$op ne "W"} continue
        set wordline [column $waves xdut.ck$word]
        set state [difference [column $waves xdut.xcol0.xcell${word}_q] [column $waves xdut.xcol0.xcell${word}_qb]]
        set rise [lindex [crossings $times $wordline $half rise $edge $next] 0]
        if {$rise eq ""} { fail "no CK$word in the write of cycle $k" }
        set fall [lindex [crossings $times $wordline $half fall $rise $next] 0]
        if {$fall eq ""} { fail "CK$word stays high in the write of cycle $k" }
        set before [sample $times $state $rise]
        set after [sample $times $state $next]
        set wanted [expr {$bit ? 1 : -1}]
        if {$wanted * $after < $half} {
            puts stderr "mismatch_post: the write of cycle $k left cell $word at [format %.3f $after] V"
            set flip [expr {$next - $rise}]
        } elseif {$wanted * $before > $half} {
            continue
        } elseif {$wanted * $before > -$half} {
            puts stderr "mismatch_post: cell $word undecided before the write of cycle $k, left out"
            continue
        } else {
            set crossing [lindex [crossings $times $state 0.0 [expr {$bit ? "rise" : "fall"}] $rise $next] 0]
            set flip [expr {$crossing - $rise}]
        }
        set ratio [expr {$flip / ($fall - $rise)}]
        if {$worst eq "" || $ratio > $worst} { set worst $ratio }
    }
    if {$worst eq ""} { fail "no write flipped a cell" }
    return $worst
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 2} { fail "usage: mismatch_post.tcl \[WAVES OFFSETS\]" }
    lassign $argv path offsets
    if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} { fail "bad supply '$vdd'" }
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} { fail "no files given and no SIGNOFF_DIR" }
        set path [file join $env(SIGNOFF_DIR) mismatch.dat]
    }
    if {$offsets eq ""} { set offsets [file join [file dirname $path] offset.dat] }
    if {[catch {waves::read $path} waves]} { fail $waves }
    set ratio [write_ratio $waves $vdd]
    lassign [offsets $offsets] offset_one offset_zero
    set margin [margin $waves $vdd $offset_one $offset_zero]
    puts stderr [format "mismatch_post: amplifier offsets %.2f mV for a one, %.2f mV for a zero" [expr {$offset_one * 1e3}] [expr {$offset_zero * 1e3}]]
    puts [format "write_ratio = %.4f" $ratio]
    puts [format "margin_mv = %.2f" [expr {$margin * 1e3}]]
}

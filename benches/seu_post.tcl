#!/usr/bin/env tclsh
# Figures of a strike run from its waveform file: bits_lost, sequence_lost, read_errors, recovery_ns, ck_bump_v
# Usage: tclsh benches/seu_post.tcl [-pattern PATTERN.tcl] PERIOD_NS [FILE], with the supply in SIGNOFF_VDD
# (FILE defaults to seu.dat in SIGNOFF_DIR, PATTERN to the CI pattern)

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] seu_pattern.tcl]
namespace import waves::*

proc fail {message} {
    puts stderr "seu_post: $message"
    exit 1
}

# Column 0 is the drawn column's extraction, so its inner nets are flat (xcell3_q).
proc node_column {row node} {
    switch -- $node {
        CK - CKB { return [string tolower "xdut.$node$row"] }
        default { return [string tolower "xdut.xcol0.xcell${row}_$node"] }
    }
}

# Whether a struck node starts in its state. A core node, CK and CKB sit within 10% of their
# rail. A section node in hold stops about a threshold short of its rail, so it is judged
# against the other node of its section: at least 0.3 V on its own side of it.
proc starts_in_state {node high value partner vdd} {
    variable ::seu::core_nodes
    if {[lsearch -exact $::seu::core_nodes $node] >= 0 || $node in {CK CKB}} {
        return [expr {$high ? $value >= 0.9 * $vdd : $value <= 0.1 * $vdd}]
    }
    if {$partner eq ""} { error "no partner level for section node $node" }
    return [expr {$high ? $value - $partner >= 0.3 : $partner - $value >= 0.3}]
}

# CK rise (half supply) and fall (10%) of the row accessed at edge k
proc access_window {times wordline k period vdd} {
    set edge [seu::edge $k $period]
    set rise [crossing $times $wordline [expr {0.5 * $vdd}] rise $edge [expr {$edge + 0.75 * $period}]]
    if {$rise eq ""} { return {} }
    set fall [crossing $times $wordline [expr {0.1 * $vdd}] fall $rise [expr {$edge + $period}]]
    if {$fall eq ""} { return {} }
    return [list $rise $fall]
}

# time at which a node is back within band of its hold level for good, before limit, or {}
proc settle {times values hold band from limit} {
    set back $from
    set n [llength $times]
    for {set i [locate $times $from]} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t > $limit} break
        set v [lindex $values $i]
        if {abs($v - $hold) > $band} {
            set back {}
        } elseif {$back eq ""} {
            set ta [lindex $times [expr {$i - 1}]]
            set va [lindex $values [expr {$i - 1}]]
            set edge [expr {$va > $hold ? $hold + $band : $hold - $band}]
            set back [expr {$v == $va ? $t : $ta + ($edge - $va) * ($t - $ta) / ($v - $va)}]
        }
    }
    return $back
}

proc measure {waves period vdd cycles} {
    set times [column $waves time]
    set problems {}
    set threshold 20e-6
    set charge_target 0.70e-12

    # accesses
    set windows {}
    set k 0
    foreach cycle $cycles {
        lassign $cycle op row
        set window [access_window $times [column $waves [node_column $row CK]] $k $period $vdd]
        if {$window eq ""} {
            lappend problems "no CK pulse on row $row for edge $k"
            set window [list [seu::edge $k $period] [seu::edge $k $period]]
        }
        lappend windows $window
        incr k
    }

    # strikes
    set landed 0
    set worst_skew 0.0
    set recovery 0.0
    set core_recovery 0.0
    set unrecovered 0
    set bump 0.0
    set strikes [seu::strikes $cycles]
    set index -1
    foreach strike $strikes {
        incr index
        lassign $strike k row node when direction level group
        lassign [lindex $windows $k] rise fall
        set name "strike on row $row $node ($when, edge $k)"
        switch -- $when {
            after { set expected [expr {$fall + $::seu::after_delay}] }
            period { set expected [expr {$fall + $period}] }
            during { set expected [expr {$rise + $::seu::during_delay}] }
        }
        set from [expr {$expected - 1e-9}]
        set to [expr {$expected + 1e-9}]
        set outgoing [column $waves i_vhit$index]
        set incoming [lmap i $outgoing {expr {-$i}}]
        if {$direction eq "out"} {
            set magnitude $outgoing
            set reverse $incoming
        } else {
            set magnitude $incoming
            set reverse $outgoing
        }
        set start [crossing $times $magnitude $threshold rise $from $to]
        if {$start eq ""} {
            if {[crossing $times $reverse $threshold rise $from $to] ne ""} {
                lappend problems "$name: current flows the wrong way"
            } else {
                lappend problems "$name: no strike current near [format %.3f [expr {$expected * 1e9}]] ns"
            }
            continue
        }

        # The current crosses 20 uA about 0.3 ps after its step, so the crossing is the onset.
        set skew [expr {abs($start - $expected)}]
        set worst_skew [expr {max($worst_skew, $skew)}]
        if {$skew > 10e-12} {
            lappend problems [format "%s: starts %.1f ps from its CK reference" $name [expr {($start - $expected) * 1e12}]]
        }
        if {$when eq "during" && $start + 76e-12 > $fall} {
            lappend problems "$name: does not peak inside the CK pulse of edge $k"
        }

        set charge [integral $times $magnitude $start [expr {$start + 2e-9}]]
        if {abs($charge - $charge_target) > 0.1 * $charge_target} {
            lappend problems [format "%s: %.3f pC delivered" $name [expr {$charge * 1e12}]]
        }

        # start level, just before the current begins
        set values [column $waves [node_column $row $node]]
        set before [expr {max([lindex $times 0], $start - 1e-12)}]
        set high [expr {$node in {CK CKB} ? $node eq "CKB" : [seu::node_high $node $level]}]
        set at_start [sample $times $values $before]
        set partner {}
        if {$node in $::seu::section_nodes} {
            set partner [sample $times [column $waves [node_column $row [seu::partner $node]]] $before]
        }
        if {![starts_in_state $node $high $at_start $partner $vdd]} {
            set against [expr {$partner eq "" ? "" : [format " against %.3f V" $partner]}]
            lappend problems [format "%s: starts at %.3f V%s" $name $at_start $against]
        }

        # word lines: worst excursion from the rail
        set end [expr {min($start + 1e-9, [lindex $times end])}]
        if {$node eq "CK"} {
            set bump [expr {max($bump, [extreme $times $values max $start $end])}]
            incr landed
            continue
        }
        if {$node eq "CKB"} {
            set bump [expr {max($bump, $vdd - [extreme $times $values min $start $end])}]
            incr landed
            continue
        }

        # landing: driven at least 0.3 V beyond a rail
        if {$direction eq "in"} {
            set peak [extreme $times $values max $start $end]
            set hit [expr {$peak > $vdd + 0.3}]
        } else {
            set peak [extreme $times $values min $start $end]
            set hit [expr {$peak < -0.3}]
        }
        if {$hit} {
            incr landed
        } else {
            lappend problems [format "%s: reaches only %.3f V" $name $peak]
        }

        # Recovery to within 10% of VDD of the hold level: the rail for a core node, the level
        # before the strike for a section node. The window ends at the row's next access or
        # one period after the strike, whichever comes first. A node still out at the window's
        # end counts as unrecovered, a figure of its own, and recovery takes the whole window.
        set core [expr {[lsearch -exact $::seu::core_nodes $node] >= 0}]
        set hold [expr {$core ? ($high ? $vdd : 0.0) : $at_start}]
        set limit [expr {$start + $period}]
        for {set next [expr {$k + 1}]} {$next < [llength $cycles]} {incr next} {
            if {[lindex $cycles $next 1] == $row} {
                set limit [expr {min($limit, [lindex $windows $next 0])}]
                break
            }
        }
        set limit [expr {min($limit, [lindex $times end])}]
        set back [settle $times $values $hold [expr {0.1 * $vdd}] $start $limit]
        if {$back eq ""} {
            set back $limit
            incr unrecovered
        }
        set recovery [expr {max($recovery, $back - $start)}]
        if {$core} { set core_recovery [expr {max($core_recovery, $back - $start)}] }
    }

    # Read back through column 0's output pin, sampled just before the next edge. A read during
    # which a cell of column 0 is struck counts apart, a read after a sequence of strikes counts
    # apart too, and a wrong bit counts once until its word is written again.
    set disturbing {}
    set landings {}
    foreach strike $strikes {
        lassign $strike k row node when direction level group
        if {$when eq "during" && $node ni {CK CKB}} { lappend disturbing $k }
        lappend landings [list [seu::landing $strike] $row $group]
    }
    set output [column $waves q0]
    set stored [dict create]
    set struck [dict create]
    set lost [dict create]
    set bits_lost 0
    set sequence_lost 0
    set read_errors 0
    set reads 0
    set disturbed_reads 0
    set k 0
    foreach cycle $cycles {
        lassign $cycle op row data
        if {$op eq "W"} {
            dict set stored $row [seu::value $data]
            dict unset struck $row
            dict unset lost $row
        } else {
            if {![dict exists $stored $row]} { error "row $row is read before it is written" }
            set want [dict get $stored $row]
            set disturbed [expr {$k in $disturbing}]
            set sequence [expr {[dict exists $struck $row] && [dict get $struck $row] eq "sequence"}]
            set check [expr {[seu::edge [expr {$k + 1}] $period] - 0.05 * $period}]
            set got [expr {[sample $times $output $check] > 0.5 * $vdd}]
            if {$got != ($want & 1)} {
                if {$disturbed} {
                    incr read_errors
                } elseif {![dict exists $lost $row]} {
                    dict set lost $row 1
                    if {$sequence} { incr sequence_lost } else { incr bits_lost }
                }
            }
            if {$disturbed} { incr disturbed_reads } else { incr reads }
            if {!$disturbed} { dict unset struck $row }
        }

        # strikes that land in this cycle mark their row until it is read back or written
        foreach landing $landings {
            lassign $landing at struck_row group
            if {$at == $k} { dict set struck $struck_row $group }
        }
        incr k
    }
    return [dict create bits_lost $bits_lost sequence_lost $sequence_lost read_errors $read_errors \
        recovery $recovery core_recovery $core_recovery unrecovered $unrecovered cases [llength $strikes] landed $landed \
        skew $worst_skew reads $reads disturbed $disturbed_reads ck_bump $bump problems $problems]
}

if {[info script] eq $argv0} {
    if {[lindex $argv 0] eq "-pattern"} {
        if {[catch {source [lindex $argv 1]} message]} { fail "pattern [lindex $argv 1]: $message" }
        set argv [lrange $argv 2 end]
    }
    if {[catch {waves::post_arguments $argv seu.dat} arguments]} { fail $arguments }
    lassign $arguments period vdd path
    if {[catch {waves::read $path} waves]} { fail $waves }
    if {[catch {measure $waves $period $vdd $seu::cycles} result]} { fail $result }
    puts "cases = [dict get $result cases]"
    puts "strikes_landed = [dict get $result landed]"
    puts "reads_checked = [dict get $result reads]"
    puts [format "strike_skew_ps = %.2f" [expr {[dict get $result skew] * 1e12}]]
    puts "bits_lost = [dict get $result bits_lost]"
    puts "sequence_lost = [dict get $result sequence_lost]"
    puts "read_errors = [dict get $result read_errors]"
    puts [format "ck_bump_v = %.4f" [dict get $result ck_bump]]
    puts [format "recovery_ns = %.4f" [expr {[dict get $result recovery] * 1e9}]]
    puts [format "core_recovery_ns = %.4f" [expr {[dict get $result core_recovery] * 1e9}]]
    puts "unrecovered_nodes = [dict get $result unrecovered]"
    set problems [dict get $result problems]
    foreach problem $problems { puts stderr "seu_post: $problem" }
    if {[llength $problems] > 0} { fail "[llength $problems] checks failed" }
}

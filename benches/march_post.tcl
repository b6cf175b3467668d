#!/usr/bin/env tclsh
# Figures of a march run: errors, wordline_errors, reads, access_ns
# Usage: tclsh benches/march_post.tcl PERIOD_NS [FILE], with the supply in SIGNOFF_VDD (FILE defaults to march.dat in SIGNOFF_DIR)

source [file join [file dirname [info script]] march_pattern.tcl]
source [file join [file dirname [info script]] waves.tcl]

proc fail {message} {
    puts stderr "march_post: $message"
    exit 1
}

# Returns {errors wordline_errors reads access report}; report lists every wrong word and row.
proc measure {waves period vdd} {
    set times [waves::column $waves time]
    set clock [waves::column $waves clk]
    set half [expr {$vdd / 2.0}]
    set outputs {}
    for {set bit 0} {$bit < 16} {incr bit} { lappend outputs [waves::column $waves q$bit] }
    set wordlines {}
    for {set row 0} {$row < 16} {incr row} { lappend wordlines [waves::column $waves xdut.ck$row] }

    set errors 0
    set wordline_errors 0
    set reads 0
    set worst_access 0.0
    set worst_read {}
    set expected_q 0
    set report {}
    set n [march::count]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $march::cycles $k] op address data
        set nominal [march::edge $k $period]
        set edge [waves::crossing $times $clock $half rise [expr {$nominal - 0.25 * $period}] [expr {$nominal + 0.25 * $period}]]
        if {$edge eq ""} { error "no clock edge near [format %.1f [expr {$nominal * 1e9}]] ns" }
        set check [expr {[march::edge [expr {$k + 1}] $period] - 0.05 * $period}]

        # the addressed row alone rises in this cycle
        for {set row 0} {$row < 16} {incr row} {
            set peak [waves::extreme $times [lindex $wordlines $row] max $edge $check]
            set high [expr {$peak > $half}]
            if {$high != ($row == $address)} {
                incr wordline_errors
                lappend report [format "cycle %d (%s word %d): row %d peaks at %.3f V" $k $op $address $row $peak]
            }
        }

        set previous_q $expected_q
        if {$op eq "R"} {
            set expected_q [march::value $data]
            incr reads
        }

        # Q after the cycle; a wrong bit stays on Q until the next read
        set got_q 0
        for {set bit 0} {$bit < 16} {incr bit} {
            set want [expr {($expected_q >> $bit) & 1}]
            set got [expr {[waves::sample $times [lindex $outputs $bit] $check] > $half}]
            set got_q [expr {$got_q | ($got << $bit)}]
            if {$got != $want} { incr errors }
            if {$op eq "R" && $want != (($previous_q >> $bit) & 1)} {
                set direction [expr {$want ? "rise" : "fall"}]
                set t [waves::crossing $times [lindex $outputs $bit] $half $direction $edge $check]
                set access [expr {$t eq "" ? $period : $t - $edge}]
                if {$access > $worst_access} {
                    set worst_access $access
                    set worst_read [format "cycle %d (R word %d), bit %d" $k $address $bit]
                }
            }
        }
        if {$got_q != $expected_q} {
            lappend report [format "cycle %d (%s word %d): Q reads %04X, expected %04X" $k $op $address $got_q $expected_q]
        }
    }
    if {$reads != 32} { error "the pattern has $reads reads, not 32" }
    if {$worst_read ne ""} { lappend report "slowest output: $worst_read" }
    return [list $errors $wordline_errors $reads $worst_access $report]
}

if {[info script] eq $argv0} {
    if {[catch {waves::post_arguments $argv march.dat} arguments]} { fail $arguments }
    lassign $arguments period vdd path
    if {[catch {
        set waves [waves::read $path]
        lassign [measure $waves $period $vdd] errors wordline_errors reads access report
    } message]} {
        fail $message
    }
    foreach line $report { puts $line }
    puts "errors = $errors"
    puts "wordline_errors = $wordline_errors"
    puts "reads = $reads"
    puts [format "access_ns = %.4f" [expr {$access * 1e9}]]
}

#!/usr/bin/env tclsh
# Tests of benches/march_pattern.tcl and benches/march_post.tcl on synthetic waveforms with known answers

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches march_pattern.tcl]

set passed 0
set failed 0
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] march_post_test_[pid]]
file mkdir $work

proc check {name condition} {
    global passed failed
    if {$condition} { incr passed; puts "ok   $name" } else { incr failed; puts "FAIL $name" }
}

# pattern: 32 distinct words, both values in every bit, every row written and read twice
set words {}
for {set a 0} {$a < 16} {incr a} { lappend words [march::value P$a] [march::value N$a] }
check "pattern: 32 distinct words" [expr {[llength [lsort -unique $words]] == 32}]
set balanced 1
for {set bit 0} {$bit < 16} {incr bit} {
    set ones 0
    for {set a 0} {$a < 16} {incr a} { incr ones [expr {([march::word $a] >> $bit) & 1}] }
    if {$ones != 8} { set balanced 0 }
}
check "pattern: every bit holds 1 in exactly half the words" $balanced
set visits [dict create]
foreach cycle $march::cycles {
    lassign $cycle op address
    dict incr visits $op$address
}
set every 1
for {set a 0} {$a < 16} {incr a} {
    if {[dict get $visits W$a] != 2 || [dict get $visits R$a] != 2} { set every 0 }
}
check "pattern: 64 cycles, every word written twice and read twice" [expr {$every && [march::count] == 64}]
check "pattern: first pass word 6 is 1C36" [expr {[march::value P6] == 0x1C36}]
check "pattern: unknown symbol fails" [catch {march::value X3}]
check "pattern: address 16 fails" [catch {march::value P16}]

# Piecewise-linear signal from {centre level} steps, each a 100 ps ramp; returns {time value}
# corners so that linear interpolation between samples is exact.
proc steps {initial changes} {
    set points [list 0.0 $initial]
    set level $initial
    foreach change [lsort -real -index 0 $changes] {
        lassign $change t next
        if {$next == $level} continue
        lappend points [expr {$t - 50e-12}] $level [expr {$t + 50e-12}] $next
        set level $next
    }
    return $points
}

proc value_at {points t} {
    set previous_t 0.0
    set previous_v [lindex $points 1]
    foreach {pt pv} $points {
        if {$pt >= $t} {
            if {$pt == $previous_t} { return $pv }
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

# Writes a waveform file. access: clock to Q; slow: {cycle bit access} for one late bit;
# flip: {cycle bit} read back wrong; dead_row: a row that never rises; extra_row: {cycle row}
# that rises beside the addressed one; invert: Q swapped; drop: a column left out
proc synth {path args} {
    array set o {period 20e-9 vdd 1.8 access 3.0e-9 slow {} flip {} dead_row -1 extra_row {} invert 0 drop {}}
    array set o $args
    set period $o(period)
    set vdd $o(vdd)
    set n [march::count]

    set signals [dict create]
    set clock {}
    for {set k 0} {$k < $n + 1} {incr k} {
        set edge [march::edge $k $period]
        lappend clock [list $edge $vdd] [list [expr {$edge + $period / 2}] 0.0]
    }
    dict set signals clk [steps 0.0 $clock]

    set q_changes [lrepeat 16 {}]
    set ck_changes [lrepeat 16 {}]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $march::cycles $k] op address data
        set edge [march::edge $k $period]
        set rows [list $address]
        if {[llength $o(extra_row)] && [lindex $o(extra_row) 0] == $k} { lappend rows [lindex $o(extra_row) 1] }
        foreach row $rows {
            if {$row == $o(dead_row)} continue
            lset ck_changes $row end+1 [list [expr {$edge + 1.5e-9}] $vdd]
            lset ck_changes $row end+1 [list [expr {$edge + 3.0e-9}] 0.0]
        }
        if {$op ne "R"} continue
        set value [march::value $data]
        if {[llength $o(flip)] && [lindex $o(flip) 0] == $k} {
            set value [expr {$value ^ (1 << [lindex $o(flip) 1])}]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            set delay $o(access)
            if {[llength $o(slow)] && [lindex $o(slow) 0] == $k && [lindex $o(slow) 1] == $bit} {
                set delay [lindex $o(slow) 2]
            }
            set level [expr {(($value >> $bit) & 1) ? $vdd : 0.0}]
            if {$o(invert)} { set level [expr {$vdd - $level}] }
            lset q_changes $bit end+1 [list [expr {$edge + $delay}] $level]
        }
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        dict set signals q$bit [steps [expr {$o(invert) ? $vdd : 0.0}] [lindex $q_changes $bit]]
    }
    for {set row 0} {$row < 16} {incr row} {
        dict set signals xdut.ck$row [steps 0.0 [lindex $ck_changes $row]]
    }

    # sample times: every corner of every signal and a 1 ns grid
    set stop [march::stop $period]
    set times {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 1e-9}]} { lappend times $t }
    dict for {name points} $signals {
        foreach {t v} $points { lappend times $t }
    }
    set times [lsort -real -unique $times]

    set names [list time v(CLK)]
    for {set bit 0} {$bit < 16} {incr bit} { lappend names v(Q$bit) }
    for {set row 0} {$row < 16} {incr row} { lappend names v(xdut.CK$row) }
    set keys [list clk]
    for {set bit 0} {$bit < 16} {incr bit} { lappend keys q$bit }
    for {set row 0} {$row < 16} {incr row} { lappend keys xdut.ck$row }
    set keep {}
    foreach key $keys {
        if {$key ne $o(drop)} { lappend keep $key }
    }

    set columns {}
    foreach key $keep { lappend columns [sample_all [dict get $signals $key] $times] }
    set handle [open $path w]
    set header time
    foreach key $keep {
        set position [lsearch -exact $keys $key]
        append header " [lindex $names [expr {$position + 1}]]"
    }
    puts $handle $header
    set i 0
    foreach t $times {
        set row [list $t]
        foreach column $columns { lappend row [lindex $column $i] }
        puts $handle $row
        incr i
    }
    close $handle
}

# values of a corner list at sorted times, in one sweep
proc sample_all {points times} {
    set result {}
    set j 0
    set count [expr {[llength $points] / 2}]
    foreach t $times {
        while {$j < $count - 1 && [lindex $points [expr {2 * ($j + 1)}]] <= $t} { incr j }
        set t0 [lindex $points [expr {2 * $j}]]
        set v0 [lindex $points [expr {2 * $j + 1}]]
        if {$j == $count - 1 || $t <= $t0} {
            lappend result $v0
            continue
        }
        set t1 [lindex $points [expr {2 * ($j + 1)}]]
        set v1 [lindex $points [expr {2 * ($j + 1) + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

proc post {path {vdd 1.8} {period_ns 20}} {
    global root env
    if {$vdd eq ""} {
        unset -nocomplain env(SIGNOFF_VDD)
    } else {
        set env(SIGNOFF_VDD) $vdd
    }
    if {[catch {exec tclsh [file join $root benches march_post.tcl] $period_ns $path 2>@1} output]} {
        return [list fail {} $output]
    }
    array set figure {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ([-0-9.eE+]+)$} $line -> name value]} { set figure($name) $value }
    }
    return [list ok [array get figure] $output]
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# clean run: known access, every word right, every row once per access
synth $work/clean.dat
lassign [post $work/clean.dat] status figures
array set f $figures
check "clean: runs" [expr {$status eq "ok"}]
check "clean: no errors" [expr {[info exists f(errors)] && $f(errors) == 0}]
check "clean: no wordline errors" [expr {[info exists f(wordline_errors)] && $f(wordline_errors) == 0}]
check "clean: 32 reads" [expr {[info exists f(reads)] && $f(reads) == 32}]
check "clean: access 3.0 ns" [expr {[info exists f(access_ns)] && [near $f(access_ns) 3.0 0.01]}]
array unset f

# low-voltage period and supply
synth $work/lv.dat period 100e-9 vdd 1.4 access 9.0e-9
lassign [post $work/lv.dat 1.4 100] status figures
array set f $figures
check "low-voltage run: access 9.0 ns, no errors" [expr {$status eq "ok" && [near $f(access_ns) 9.0 0.01] && $f(errors) == 0}]
array unset f

# doubled access must read as doubled
synth $work/double.dat access 6.0e-9
lassign [post $work/double.dat] status figures
array set f $figures
check "factor of 2 in access is seen" [expr {$status eq "ok" && [near $f(access_ns) 6.0 0.01]}]
array unset f

# the worst read wins in either order
foreach {label cycle bit} {early 16 4 late 63 12} {
    synth $work/slow_$label.dat slow [list $cycle $bit 4.5e-9]
    lassign [post $work/slow_$label.dat] status figures output
    array set f $figures
    check "slowest bit found in the $label read" [expr {$status eq "ok" && [near $f(access_ns) 4.5 0.01]}]
    check "slowest bit named in the $label read" [string match "*slowest output: cycle $cycle (R word *), bit $bit*" $output]
    array unset f
}

# A wrong bit stays on Q until the next read. Cycle 20 (word 4) is followed by a read, and
# cycle 31 (word 15) by the 16 writes of the complements.
synth $work/flip.dat flip {20 9}
lassign [post $work/flip.dat] status figures output
array set f $figures
check "one wrong bit in a read run counts once" [expr {$status eq "ok" && $f(errors) == 1}]
check "the wrong word is named" [string match "*word 4): Q reads 7674, expected 7474*" $output]
array unset f
synth $work/flip_hold.dat flip {31 0}
lassign [post $work/flip_hold.dat] status figures
array set f $figures
check "a wrong bit held through 16 writes counts 17 times" [expr {$status eq "ok" && $f(errors) == 17}]
array unset f
synth $work/invert.dat invert 1
lassign [post $work/invert.dat] status figures
array set f $figures
check "inverted outputs count as errors" [expr {$status eq "ok" && $f(errors) > 500}]
array unset f

# decoder faults: a row that never rises, a second row beside the addressed one
synth $work/dead.dat dead_row 13
lassign [post $work/dead.dat] status figures output
array set f $figures
check "a dead row is missed at its four accesses" [expr {$status eq "ok" && $f(wordline_errors) == 4}]
check "the dead row is named" [string match "*row 13 peaks at 0.000 V*" $output]
array unset f
synth $work/extra.dat extra_row {40 2}
lassign [post $work/extra.dat] status figures
array set f $figures
check "a second row in one access is caught" [expr {$status eq "ok" && $f(wordline_errors) == 1}]
array unset f

# missing and garbled input
lassign [post $work/none.dat] status
check "missing file fails" [expr {$status eq "fail"}]
lassign [post $work/clean.dat ""] status
check "missing supply fails" [expr {$status eq "fail"}]
synth $work/no_row.dat drop xdut.ck7
lassign [post $work/no_row.dat] status
check "missing wordline column fails" [expr {$status eq "fail"}]
synth $work/no_q.dat drop q3
lassign [post $work/no_q.dat] status
check "missing output column fails" [expr {$status eq "fail"}]
set handle [open $work/clean.dat r]
set text [read $handle]
close $handle
set handle [open $work/garbled.dat w]
puts -nonewline $handle [string map {"e-" "x-"} $text]
close $handle
lassign [post $work/garbled.dat] status
check "garbled file fails" [expr {$status eq "fail"}]
set lines [split [string trimright $text "\n"] "\n"]
set handle [open $work/short.dat w]
puts $handle [join [lrange $lines 0 [expr {[llength $lines] / 2}]] "\n"]
close $handle
lassign [post $work/short.dat] status
check "run cut short fails" [expr {$status eq "fail"}]
set handle [open $work/header.dat w]
puts $handle [lindex $lines 0]
close $handle
lassign [post $work/header.dat] status
check "header alone fails" [expr {$status eq "fail"}]

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

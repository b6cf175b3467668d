#!/usr/bin/env tclsh
# Tests of benches/macro_post.tcl on synthetic waveforms with known answers

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches macro_pattern.tcl]

set passed 0
set failed 0
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] macro_post_test_[pid]]
file mkdir $work

proc check {name condition} {
    global passed failed
    if {$condition} { incr passed; puts "ok   $name" } else { incr failed; puts "FAIL $name" }
}

# level of a ramp from a to b centred on t0, 100 ps wide
proc ramp {t t0 a b} {
    if {$t <= $t0 - 50e-12} { return $a }
    if {$t >= $t0 + 50e-12} { return $b }
    return [expr {$a + ($b - $a) * ($t - $t0 + 50e-12) / 100e-12}]
}

# Writes a waveform file. access: default clock-to-Q; slow: {cycle bit access} for one late bit;
# flip: {cycle bit} read back wrong; reset_delay: RST_N fall after the reset edge; scale: on all times of Q
proc synth {path args} {
    array set o {period 20e-9 vdd 1.8 access 3.0e-9 slow {} flip {} reset_delay 2.0e-9 ck_high {1.5e-9 3.0e-9} invert 0 idd 0.25e-3}
    array set o $args
    set period $o(period)
    set vdd $o(vdd)
    set n [pattern::count]
    set reset_k -1
    for {set k 0} {$k < $n} {incr k} {
        if {[lsearch [lindex $pattern::cycles $k] reset] >= 0} { set reset_k $k }
    }
    set reset_edge [pattern::edge $reset_k $period]

    # output events: {time bit level}
    set events {}
    set q 0
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $pattern::cycles $k] op address data flag
        set edge [pattern::edge $k $period]
        if {$op eq "R"} {
            set value [pattern::value $data]
            if {[llength $o(flip)] && [lindex $o(flip) 0] == $k} {
                set value [expr {$value ^ (1 << [lindex $o(flip) 1])}]
            }
            for {set bit 0} {$bit < 16} {incr bit} {
                set delay $o(access)
                if {[llength $o(slow)] && [lindex $o(slow) 0] == $k && [lindex $o(slow) 1] == $bit} {
                    set delay [lindex $o(slow) 2]
                }
                lappend events [list [expr {$edge + $delay}] $bit [expr {($value >> $bit) & 1}]]
            }
            set q $value
        } elseif {$flag eq "reset"} {
            for {set bit 0} {$bit < 16} {incr bit} {
                lappend events [list [expr {$edge + $o(reset_delay) + 0.3e-9}] $bit 0]
            }
        }
    }

    set handle [open $path w]
    set header "time v(CLK) v(RST_N) v(xdut.CK5)"
    for {set bit 0} {$bit < 16} {incr bit} { append header " v(Q$bit)" }
    append header " i(Vddm)"
    puts $handle $header
    lassign $pattern::current_cycles first last
    set from [pattern::edge $first $period]
    set to [pattern::edge [expr {$last + 1}] $period]
    set stop [pattern::stop $period]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$stop * $i / 4000.0}]
        # clock
        set phase [expr {fmod($t, $period)}]
        set clk [expr {$t >= $period && $phase < $period / 2 ? $vdd : 0.0}]
        set clk [ramp $t [expr {$t - $phase}] 0 $clk]
        # reset at the start and from inside the write
        set rst [ramp $t [expr {0.5 * $period}] 0 $vdd]
        if {$t > $reset_edge} {
            set fall [expr {$reset_edge + $o(reset_delay)}]
            set rise [expr {$reset_edge + 0.6 * $period}]
            set rst [expr {max([ramp $t $fall $vdd 0], [ramp $t $rise 0 $vdd])}]
        }
        lassign $o(ck_high) up down
        set ck [expr {min([ramp $t [expr {$reset_edge + $up}] 0 $vdd], [ramp $t [expr {$reset_edge + $down}] $vdd 0])}]
        set row [list $t $clk $rst $ck]
        for {set bit 0} {$bit < 16} {incr bit} {
            set level 0
            set value 0.0
            foreach event $events {
                lassign $event te b l
                if {$b != $bit} continue
                set value [ramp $t $te $value [expr {$l * $vdd}]]
            }
            if {$o(invert)} { set value [expr {$vdd - $value}] }
            lappend row $value
        }
        set current [expr {$t >= $from && $t <= $to ? -$o(idd) : -1e-3}]
        lappend row $current
        puts $handle $row
    }
    close $handle
}

proc post {path {vdd 1.8} {period_ns 20}} {
    global root env
    set env(SIGNOFF_VDD) $vdd
    if {[catch {exec tclsh [file join $root benches macro_post.tcl] $period_ns $path 2>@1} output]} {
        return [list fail $output]
    }
    array set figure {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ([-0-9.eE+]+)$} $line -> name value]} { set figure($name) $value }
    }
    return [list ok [array get figure]]
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# clean run: known access and current
synth $work/clean.dat
lassign [post $work/clean.dat] status figures
array set f $figures
check "clean: runs" [expr {$status eq "ok"}]
check "clean: no errors" [expr {[info exists f(errors)] && $f(errors) == 0}]
check "clean: access 3.0 ns" [expr {[info exists f(access_ns)] && [near $f(access_ns) 3.0 0.02]}]
check "clean: current 0.25 mA over the alternating cycles only" [expr {[info exists f(idd_ma)] && [near $f(idd_ma) 0.25 0.003]}]
array unset f

# doubled access must read as doubled
synth $work/double.dat access 6.0e-9
lassign [post $work/double.dat] status figures
array set f $figures
check "factor of 2 in access is seen" [expr {$status eq "ok" && [near $f(access_ns) 6.0 0.02]}]
array unset f

# the worst read wins in either order
foreach {label cycle} {early 4 late 9} {
    synth $work/slow_$label.dat slow [list $cycle 7 4.5e-9]
    lassign [post $work/slow_$label.dat] status figures
    array set f $figures
    check "slowest bit found in the $label read" [expr {$status eq "ok" && [near $f(access_ns) 4.5 0.02]}]
    array unset f
}

# a wrong bit stays on Q until the next read, so it counts at its read and at the write after it
synth $work/flip.dat flip {2 3}
lassign [post $work/flip.dat] status figures
array set f $figures
check "one wrong bit counts at two checks" [expr {$status eq "ok" && $f(errors) == 2}]
array unset f
synth $work/invert.dat invert 1
lassign [post $work/invert.dat] status figures
array set f $figures
check "inverted outputs count as errors" [expr {$status eq "ok" && $f(errors) > 50}]
array unset f

# a reset that misses the write voids the run
synth $work/late_reset.dat reset_delay 4.0e-9
lassign [post $work/late_reset.dat] status figures
check "reset outside the write fails" [expr {$status eq "fail"}]

# missing and garbled input
lassign [post $work/none.dat] status figures
check "missing file fails" [expr {$status eq "fail"}]
set handle [open $work/clean.dat r]
set text [read $handle]
close $handle
set handle [open $work/garbled.dat w]
puts -nonewline $handle [string map {"e-" "x-"} [string range $text 0 [expr {[string length $text] / 2}]]]
close $handle
lassign [post $work/garbled.dat] status figures
check "garbled file fails" [expr {$status eq "fail"}]
set handle [open $work/short.dat w]
puts $handle [lindex [split $text "\n"] 0]
close $handle
lassign [post $work/short.dat] status figures
check "header alone fails" [expr {$status eq "fail"}]

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# Tests of benches/mismatch_post.tcl on synthetic waveform files

set here [file dirname [file normalize [info script]]]
set post [file join [file dirname $here] benches mismatch_post.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mismatch_post_test.[pid]]
file mkdir $scratch

set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# runs the post on a waveform file and its offset file, returns {exit_code figures output}
proc run_post {path {offsets ""} {vdd 1.4}} {
    global post env
    set env(SIGNOFF_VDD) $vdd
    if {$offsets eq ""} { set offsets [file rootname $path].offset }
    set code [catch {exec tclsh $post $path $offsets 2>@1} output options]
    set exit_code 0
    if {$code} {
        set status [dict get $options -errorcode]
        set exit_code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $exit_code $figures $output]
}

# Synthetic run, 1.4 V, period 100 ns, edges at (k+1)*100 ns. Every signal is piecewise linear
# with 0.1 ns edges. Each access raises its CK 2 ns after the edge for pulse ns. Column 0 BL
# and BLB fall by the given split before SAE, which rises 10 ns after the edge on reads. Each
# write flips its cell flip ns after CK rises. Beside it, FILE.offset holds the amplifier's offsets
# as the deck writes it.
namespace eval synth {
    variable vdd 1.4
    variable edge 0.1e-9
}

proc synth::ramp {points t from to} {
    variable edge
    upvar $points list
    lappend list [list $t $from] [list [expr {$t + $edge}] $to]
}

# value of a piecewise-linear list at t
proc synth::at {points t} {
    set previous {}
    foreach point $points {
        lassign $point pt pv
        if {$t <= $pt} {
            if {$previous eq ""} { return $pv }
            lassign $previous qt qv
            if {$pt == $qt} { return $pv }
            return [expr {$qv + ($pv - $qv) * ($t - $qt) / ($pt - $qt)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# offset file with the given offsets in mV; extra lines replace or add entries as written
proc synth::search {path one zero {lines {}}} {
    set entries [dict create search_range 0.256 \
        offset_one [expr {$one * 1e-3}] offset_zero [expr {$zero * 1e-3}]]
    set entries [dict merge $entries $lines]
    set handle [open $path w]
    puts $handle "sense_amp_offset"
    dict for {name value} $entries { puts $handle "$name $value" }
    close $handle
}

# options: splits {mV per read in order}, flips {ns per write}, pulse ns, offset mV (for a
# one, and its negative for a zero unless offset_zero is given), swap (BL and BLB exchanged),
# drop (a column left out)
proc synth::write {path args} {
    variable vdd
    set options [dict merge {splits {600 600} flips {3 3} pulse 5 offset 7.3 swap 0 drop {}} $args]
    set one [dict get $options offset]
    set zero [expr {[dict exists $options offset_zero] ? [dict get $options offset_zero] : -$one}]
    search [file rootname $path].offset $one $zero
    set cycles {{W 0 1} {W 15 0} {R 0 1} {R 15 0}}
    set period 100e-9
    set pulse [expr {[dict get $options pulse] * 1e-9}]
    set clk {}; set ck0 {}; set ck15 {}; set sae {}; set bl {}; set blb {}
    set cell(0) {}; set cell(15) {}
    lappend clk {0 0}; lappend ck0 {0 0}; lappend ck15 {0 0}; lappend sae {0 0}
    lappend bl [list 0 $vdd]; lappend blb [list 0 $vdd]
    set state(0) -1; set state(15) 1
    lappend cell(0) [list 0 $state(0)]; lappend cell(15) [list 0 $state(15)]
    set read 0
    set write 0
    set k 0
    foreach cycle $cycles {
        lassign $cycle op word bit
        set t [expr {($k + 1) * $period}]
        ramp clk $t 0 $vdd
        ramp clk [expr {$t + $period / 2}] $vdd 0
        set rise [expr {$t + 2e-9}]
        ramp ck$word $rise 0 $vdd
        ramp ck$word [expr {$rise + $pulse}] $vdd 0
        if {$op eq "R"} {
            set split [expr {[lindex [dict get $options splits] $read] * 1e-3}]
            incr read
            set low [expr {$vdd - $split}]
            set falling [expr {($bit ^ [dict get $options swap]) ? "blb" : "bl"}]
            ramp $falling [expr {$rise + 1e-9}] $vdd $low
            ramp $falling [expr {$t + 30e-9}] $low $vdd
            ramp sae [expr {$t + 10e-9}] 0 $vdd
            ramp sae [expr {$t + 14e-9}] $vdd 0
        } else {
            set flip [expr {[lindex [dict get $options flips] $write] * 1e-9}]
            incr write
            set wanted [expr {$bit ? 1 : -1}]
            if {$state($word) != $wanted} {
                ramp cell($word) [expr {$rise + $flip}] $state($word) $wanted
                set state($word) $wanted
            }
        }
        incr k
    }
    set end 450e-9

    # sample everything on one grid of 0.05 ns steps near events, 1 ns elsewhere
    set times {}
    foreach list [list $clk $ck0 $ck15 $sae $bl $blb $cell(0) $cell(15)] {
        foreach point $list { lappend times [lindex $point 0] }
    }
    for {set t 0.0} {$t <= $end} {set t [expr {$t + 1e-9}]} { lappend times $t }
    set times [lsort -real -unique $times]
    set names {time v(clk) v(xdut.ck0) v(xdut.ck15) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.xcol0.xcell0_q) v(xdut.xcol0.xcell0_qb) v(xdut.xcol0.xcell15_q) v(xdut.xcol0.xcell15_qb)}
    set drop [lsearch -exact $names [dict get $options drop]]
    set handle [open $path w]
    puts $handle [join [lreplace $names $drop $drop] " "]
    foreach t $times {
        set c0 [at $cell(0) $t]
        set c15 [at $cell(15) $t]
        set row [list $t [at $clk $t] [at $ck0 $t] [at $ck15 $t] [at $sae $t] [at $bl $t] [at $blb $t] \
            [expr {0.7 + 0.7 * $c0}] [expr {0.7 - 0.7 * $c0}] [expr {0.7 + 0.7 * $c15}] [expr {0.7 - 0.7 * $c15}]]
        puts $handle [join [lreplace $row $drop $drop] " "]
    }
    close $handle
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return {}
}

proc near {value expected tolerance} {
    return [expr {$value ne "" && abs($value - $expected) <= $tolerance}]
}

# an offset of 7.5 mV
set base [file join $scratch base.dat]
synth::write $base offset 7.5
lassign [run_post $base] code figures output
check "known case runs" [expr {$code == 0}] $output
check "offsets named on stderr" [string match "*offsets 7.50 mV for a one, -7.50 mV for a zero*" $output] $output
# reads 600 mV; worst read margin is 600 - 7.5 for a one and 600 + 7.5 for a zero
check "margin against the offset for a one" [near [figure $figures margin_mv] 592.5 0.01] $figures
# flip 3 ns over a 5 ns CK pulse
check "write ratio" [near [figure $figures write_ratio] 0.6 0.002] $figures
check "only the two figures" [expr {[dict size $figures] == 2}] $figures

# a negative offset works against reads of zero
set path [file join $scratch negative.dat]
synth::write $path offset -11.5
lassign [run_post $path] code figures output
check "negative offset" [string match "*offsets -11.50 mV for a one*" $output] $output
check "margin with a negative offset works against zeros" [near [figure $figures margin_mv] 588.5 0.01] $figures

# worst read picked in both orders
foreach {name splits expected} {
    "smallest split on a one" {300 600} 292.5
    "smallest split on a zero" {600 250} 257.5
} {
    set path [file join $scratch split.dat]
    synth::write $path splits $splits offset 7.5
    lassign [run_post $path] code figures output
    check $name [near [figure $figures margin_mv] $expected 0.01] "$figures $output"
}

# worst write picked in both orders, and the pulse width counts
foreach {name flips pulse expected} {
    "slowest flip first" {4.5 2} 5 0.9
    "slowest flip last" {2 4.5} 5 0.9
    "half the pulse doubles the ratio" {3 3} 2.5 1.2
} {
    set path [file join $scratch write.dat]
    synth::write $path flips $flips pulse $pulse
    lassign [run_post $path] code figures output
    check $name [near [figure $figures write_ratio] $expected 0.004] "$figures $output"
}

# swapped bitlines read against the value, so the margin goes negative
set path [file join $scratch swapped.dat]
synth::write $path swap 1
lassign [run_post $path] code figures output
check "swapped bitlines give a negative margin" [expr {[figure $figures margin_mv] ne "" && [figure $figures margin_mv] < -500}] $figures

# each read against the offset of its own polarity
foreach {name one zero expected} {
    "zero's offset decides" 5 20 580
    "one's offset decides" 25 -3 575
    "offsets that favour each value" -10 -10 610
} {
    set path [file join $scratch polarity.dat]
    synth::write $path offset $one offset_zero $zero
    lassign [run_post $path] code figures output
    check $name [near [figure $figures margin_mv] $expected 0.01] "$figures $output"
}

# offsets just inside the search range still count
set path [file join $scratch inside.dat]
synth::write $path offset 249 offset_zero 249
lassign [run_post $path] code figures output
check "offsets 5 mV inside the range" [expr {$code == 0 && [near [figure $figures margin_mv] 351 0.01]}] "$figures $output"

# offset files that must fail, each without a margin
set path [file join $scratch offsets.dat]
synth::write $path
set offsets [file rootname $path].offset
foreach {name text} {
    "offset for a one at the end of the search range" "sense_amp_offset\nsearch_range 0.256\noffset_one -0.254\noffset_zero 0.01"
    "offset for a zero at the end of the search range" "sense_amp_offset\nsearch_range 0.256\noffset_one 0.01\noffset_zero 0.254"
    "offset left at the deck's starting value" "sense_amp_offset\nsearch_range 0.256\noffset_one 9\noffset_zero -0.01"
    "amplifier that never decided" "sense_amp_offset\nsearch_range 0.256\noffset_one 0.254\noffset_zero 0.254"
    "amplifier that always reads one" "sense_amp_offset\nsearch_range 0.256\noffset_one -0.254\noffset_zero 0.254"
    "garbled offset" "sense_amp_offset\nsearch_range 0.256\noffset_one 0.00x4\noffset_zero -0.01"
    "missing offset for a zero" "sense_amp_offset\nsearch_range 0.256\noffset_one 0.01"
    "repeated offset" "sense_amp_offset\nsearch_range 0.256\noffset_one 0.01\noffset_one 0.01\noffset_zero -0.01"
    "offset without a value" "sense_amp_offset\nsearch_range 0.256\noffset_one\noffset_zero -0.01"
    "unknown entry" "sense_amp_offset\nsearch_range 0.256\noffset_one 0.01\noffset_zero -0.01\noffset 0.01"
    "search range of zero" "sense_amp_offset\nsearch_range 0\noffset_one 0.01\noffset_zero -0.01"
    "old threshold-difference file" "pair_threshold_difference\n0.0012"
    "old probe file" "sense_amp_probe\nsearch_range 0.256\ncheck_one 1\ncheck_zero -1\noffset_one 0.01\noffset_zero -0.01"
    "empty offset file" ""
} {
    set handle [open $offsets w]
    puts -nonewline $handle [subst -nocommands -novariables $text]
    close $handle
    lassign [run_post $path $offsets] code figures output
    check "$name fails" [expr {$code != 0 && [figure $figures margin_mv] eq ""}] "$code $figures $output"
}

# inputs that must fail: a missing file, a value that is not a number, a row cut short
proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    return $lines
}
proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}
set lines [read_lines $base]
set garbled [file join $scratch garbled.dat]
write_lines $garbled [lreplace $lines 40 40 [lreplace [lindex $lines 40] 1 1 0.7x]]
set short [file join $scratch short.dat]
write_lines $short [lreplace $lines 40 40 [lrange [lindex $lines 40] 0 end-1]]
foreach {name path cause} [list \
    "missing file" [file join $scratch none.dat] "*no waveform file*" \
    "garbled value" $garbled "*unparsed value*" \
    "short row" $short "*does not have the 11 fields*" \
] {
    lassign [run_post $path [file rootname $base].offset] code figures output
    check "$name fails" [expr {$code != 0}] $output
    check "$name names its cause" [string match $cause $output] $output
}
lassign [run_post $base [file join $scratch none.offset]] code figures output
check "missing offset file fails" [expr {$code != 0}] $output
set path [file join $scratch dropped.dat]
synth::write $path drop v(xdut.sae)
lassign [run_post $path] code figures output
check "missing SAE column fails" [expr {$code != 0}] $output
lassign [run_post $base "" nonsense] code figures output
check "bad supply fails" [expr {$code != 0}] $output

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

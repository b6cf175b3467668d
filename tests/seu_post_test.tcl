#!/usr/bin/env tclsh
# Checks benches/seu_post.tcl on synthetic waveforms with known answers.
# Usage: tclsh tests/seu_post_test.tcl   (exit 0 when every check passes)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches seu_post.tcl]

set passed 0
set failed 0
proc check {name condition} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL: $name"
    }
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seu_post_test_[pid]]
file mkdir $work

set vdd 1.8
set period 20e-9

# A short pattern: core strikes after a write, after a read and one period on, a section
# strike one period on, CK and CKB strikes during writes of other rows, a strike during a read
# of another row, and a sequence of two strikes on one cell, each struck row read back.
set cycles {
    {W 2 N}
    {W 0 P {{0 Q after}}}
    {W 1 N {{1 QB period} {2 CK during}}}
    {R 0 P}
    {R 1 N}
    {R 2 N}
    {W 2 N}
    {W 0 P {{2 CKB during}}}
    {R 2 N}
    {W 1 N}
    {R 1 N {{1 Q after}}}
    {R 1 N}
    {W 2 N {{2 QP period}}}
    {R 0 P}
    {R 2 N}
    {W 1 N}
    {R 0 P {{1 QB during}}}
    {R 1 N}
    {W 0 P {{0 Q after sequence}}}
    {R 1 N {{0 QNB after sequence}}}
    {R 0 P}
}

# CK pulse of an access: half supply at 1.05 ns after the edge, 10% on the way down at 3.09 ns
proc wordline {t edges} {
    global vdd
    foreach edge $edges {
        set x [expr {$t - $edge}]
        if {$x < 1.0e-9 || $x > 3.1e-9} continue
        if {$x < 1.1e-9} { return [expr {$vdd * ($x - 1.0e-9) / 0.1e-9}] }
        if {$x < 3.0e-9} { return $vdd }
        return [expr {$vdd * (3.1e-9 - $x) / 0.1e-9}]
    }
    return 0.0
}

proc pulse {x amplitude} {
    if {$x < 0} { return 0.0 }
    return [expr {$amplitude * (exp(-$x / 145e-12) - exp(-$x / 45e-12))}]
}

# Node swing of a strike: to its peak in 0.1 ns, held 0.2 ns, then a linear ramp back to hold;
# a start offset shifts the node from 5 ns before the strike to its peak
proc swing {x hold peak ramp} {
    if {$x < 0 || $x > 0.3e-9 + $ramp} { return $hold }
    if {$x < 0.1e-9} { return [expr {$hold + ($peak - $hold) * $x / 0.1e-9}] }
    if {$x < 0.3e-9} { return $peak }
    return [expr {$peak + ($hold - $peak) * ($x - 0.3e-9) / $ramp}]
}

# Writes a waveform file for the pattern. Options per strike index: ramp, delay, sign,
# depth (V beyond the rail, or the bump of a CK or CKB line), amplitude, start (start level
# offset), partner (offset of a section node's partner); reference 50 puts every strike on
# the half-supply CK fall; flips lists {cycle bit} wrong at the pins (column 0 is bit 0).
proc synthesize {path options} {
    global vdd period cycles
    set strikes [seu::strikes $cycles]
    set stop [expr {([llength $cycles] + 1) * $period}]

    # CK edges by row, strike starts
    set edges [dict create 0 {} 1 {} 2 {}]
    set k 0
    foreach cycle $cycles {
        dict lappend edges [lindex $cycle 1] [seu::edge $k $period]
        incr k
    }
    set reference [expr {[dict exists $options reference] ? 3.05e-9 : 3.09e-9}]
    set starts {}
    set index 0
    foreach strike $strikes {
        lassign $strike k row node when
        set edge [seu::edge $k $period]
        switch -- $when {
            after { set t0 [expr {$edge + $reference + 100e-12}] }
            period { set t0 [expr {$edge + $reference + $period}] }
            during { set t0 [expr {$edge + 1.05e-9 + $seu::during_delay}] }
        }
        if {[dict exists $options delay $index]} { set t0 [expr {$t0 + [dict get $options delay $index]}] }
        lappend starts $t0
        incr index
    }

    # time points: 50 ps everywhere, 10 ps on the CK ramps, 2 ps through each strike
    set points {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 50e-12}]} { lappend points $t }
    foreach row [dict keys $edges] {
        foreach edge [dict get $edges $row] {
            foreach offset {1.0e-9 3.0e-9} {
                for {set x 0} {$x <= 100e-12} {set x [expr {$x + 10e-12}]} { lappend points [expr {$edge + $offset + $x}] }
            }
        }
    }
    foreach t0 $starts {
        for {set x 0} {$x <= 1.2e-9} {set x [expr {$x + 2e-12}]} { lappend points [expr {$t0 + $x}] }
    }
    set points [lsort -real -unique $points]

    # read data at the pins, from 2.5 ns after each read edge
    set reads {}
    set stored [dict create]
    set k 0
    foreach cycle $cycles {
        lassign $cycle op row data
        if {$op eq "W"} {
            dict set stored $row [seu::value $data]
        } else {
            set word [dict get $stored $row]
            if {[dict exists $options flips]} {
                foreach flip [dict get $options flips] {
                    lassign $flip at bit
                    if {$at == $k} { set word [expr {$word ^ (1 << $bit)}] }
                }
            }
            lappend reads [expr {[seu::edge $k $period] + 2.5e-9}] $word
        }
        incr k
    }

    # struck storage nodes, and the CK or CKB line of a struck row
    set nodes {}
    set partners {}
    set bumps {}
    set index 0
    foreach strike $strikes t0 $starts {
        lassign $strike k row node when direction level
        set name [node_column $row $node]
        if {$node in {CK CKB}} {
            set depth [expr {[dict exists $options depth $index] ? [dict get $options depth $index] : 0.4}]
            lappend bumps $name $t0 [expr {$node eq "CK" ? $depth : -$depth}]
        } else {
            set high [seu::node_high $node $level]
            set hold [expr {$high ? $vdd : 0.0}]

            # a section node holds a threshold from its rail, its partner sits at the other level
            if {$node in $seu::section_nodes} {
                set hold [expr {$high ? 1.1 : 0.7}]
                set shift [expr {[dict exists $options partner $index] ? [dict get $options partner $index] : 0.0}]
                dict set partners [node_column $row [seu::partner $node]] [expr {($high ? 0.0 : $vdd) + $shift}]
            }
            set depth [expr {[dict exists $options depth $index] ? [dict get $options depth $index] : 0.6}]
            set peak [expr {$direction eq "in" ? $vdd + $depth : -$depth}]
            set ramp [expr {[dict exists $options ramp $index] ? [dict get $options ramp $index] : 1e-9}]
            set offset [expr {[dict exists $options start $index] ? [dict get $options start $index] : 0.0}]
            dict lappend nodes $name [list $t0 $hold $peak $ramp $offset]
        }
        incr index
    }

    set names [list time xdut.ck0 xdut.ck1 xdut.ck2 xdut.ckb0 xdut.ckb1 xdut.ckb2]
    for {set index 0} {$index < [llength $strikes]} {incr index} { lappend names "i(vhit$index)" }
    lappend names q0
    lappend names {*}[dict keys $nodes] {*}[dict keys $partners]
    set handle [open $path w]
    puts $handle [join [lmap name $names {expr {[string match "i(*" $name] ? $name : "v($name)"}}] " "]
    set word 0
    set next_read 0
    foreach t $points {
        while {$next_read < [llength $reads] && $t >= [lindex $reads $next_read]} {
            set word [lindex $reads [expr {$next_read + 1}]]
            incr next_read 2
        }
        set lines [dict create]
        foreach line {0 1 2} { dict set lines xdut.ck$line [wordline $t [dict get $edges $line]] }
        foreach line {0 1 2} { dict set lines xdut.ckb$line [expr {$vdd - [wordline $t [dict get $edges $line]]}] }
        foreach {name t0 bump} $bumps {
            dict set lines $name [expr {[dict get $lines $name] + [swing [expr {$t - $t0}] 0.0 $bump 0.2e-9]}]
        }
        set row [list $t {*}[dict values $lines]]
        set index 0
        foreach strike $strikes t0 $starts {
            set amplitude [expr {[dict exists $options amplitude $index] ? [dict get $options amplitude $index] : 7e-3}]
            set sign [expr {[lindex $strike 4] eq "out" ? 1.0 : -1.0}]
            if {[dict exists $options sign $index]} { set sign [expr {-$sign}] }
            lappend row [expr {$sign * [pulse [expr {$t - $t0}] $amplitude]}]
            incr index
        }
        lappend row [expr {$word & 1 ? $vdd : 0.0}]
        dict for {name shapes} $nodes {
            set v [lindex $shapes 0 1]
            foreach shape $shapes {
                lassign $shape t0 hold peak ramp offset
                set v [expr {$v + [swing [expr {$t - $t0}] $hold $peak $ramp] - $hold}]
                if {$t > $t0 - 5e-9 && $t < $t0 + 0.3e-9} { set v [expr {$v + $offset}] }
            }
            lappend row $v
        }
        lappend row {*}[dict values $partners]
        puts $handle [join [lmap value $row {format %.10e $value}] " "]
    }
    close $handle
}

proc run {options} {
    global work vdd period cycles
    set path [file join $work synthetic.dat]
    synthesize $path $options
    return [measure [waves::read $path] $period $vdd $cycles]
}

proc clean {result} {
    return [expr {[llength [dict get $result problems]] == 0}]
}

proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# nominal run: recovery after the slowest ramp, 0.3 ns + 0.925 of 2 ns
set result [run [dict create ramp {0 1e-9 1 2e-9 4 0.5e-9}]]
check "nominal run is clean: [dict get $result problems]" [clean $result]
check "recovery picks the slowest strike" [near [dict get $result recovery] 2.15e-9 10e-12]
check "core recovery the same" [near [dict get $result core_recovery] 2.15e-9 10e-12]
check "every strike lands" [expr {[dict get $result landed] == 9 && [dict get $result cases] == 9}]
check "no bits lost" [expr {[dict get $result bits_lost] == 0 && [dict get $result read_errors] == 0 && [dict get $result sequence_lost] == 0}]
check "reads counted" [expr {[dict get $result reads] == 11 && [dict get $result disturbed] == 1}]
check "strike skew near zero" [expr {[dict get $result skew] < 2e-12}]
check "CK bump of 0.4 V" [near [dict get $result ck_bump] 0.4 0.01]

# worst recovery in the other order, and a slow section node apart from the core nodes
set result [run [dict create ramp {0 2e-9 1 1e-9 4 0.5e-9}]]
check "recovery, slowest first" [near [dict get $result recovery] 2.15e-9 10e-12]
set result [run [dict create ramp {0 0.5e-9 1 1e-9 4 3e-9}]]
check "recovery, slowest last" [near [dict get $result recovery] 3.075e-9 10e-12]
set result [run [dict create ramp {8 3e-9}]]
check "section recovery counts in recovery" [near [dict get $result recovery] [expr {0.3e-9 + 3e-9 * 1.52 / 1.7}] 10e-12]
check "section recovery stays out of core recovery" [near [dict get $result core_recovery] 1.225e-9 10e-12]
set result [run [dict create ramp {8 30e-9}]]
check "a section node still out after its window counts as unrecovered" \
    [expr {[clean $result] && [dict get $result unrecovered] == 1}]
check "nominal run has no unrecovered node" [expr {[dict get [run {}] unrecovered] == 0}]

# worst CK or CKB bump in both orders, CKB measured down from VDD
set result [run [dict create depth {2 0.3 3 0.7}]]
check "CKB bump picked after a smaller CK bump" [near [dict get $result ck_bump] 0.7 0.01]
set result [run [dict create depth {2 0.7 3 0.3}]]
check "CK bump picked before a smaller CKB bump" [near [dict get $result ck_bump] 0.7 0.01]

# strike timing against the CK fall at 10% of VDD of the accessed row
set result [run [dict create delay {1 8e-12}]]
check "8 ps late passes" [clean $result]
check "8 ps skew reported" [near [dict get $result skew] 8e-12 1e-12]
set result [run [dict create delay {1 15e-12}]]
check "15 ps late fails" [expr {![clean $result]}]
set result [run [dict create delay {4 -15e-12}]]
check "15 ps early fails" [expr {![clean $result]}]
set result [run [dict create delay {6 20e-12}]]
check "during strike 20 ps late fails" [expr {![clean $result]}]
set result [run [dict create delay {8 -20e-12}]]
check "sequence strike 20 ps early fails" [expr {![clean $result]}]
set result [run [dict create reference 50]]
check "strikes on the half-supply CK fall fail" [expr {![clean $result]}]
set result [run [dict create delay {0 100e-12}]]
check "0.2 ns in place of 0.1 ns fails" [expr {![clean $result]}]

# direction, charge and landing
set result [run [dict create sign {0 1}]]
check "outgoing strike sent incoming fails" [expr {![clean $result]}]
set result [run [dict create sign {5 1}]]
check "swapped section strike fails" [expr {![clean $result]}]
set result [run [dict create amplitude {4 14e-3}]]
check "double charge fails" [expr {![clean $result]}]
set result [run [dict create amplitude {4 3.5e-3}]]
check "half charge fails" [expr {![clean $result]}]
set result [run [dict create depth {0 0.2}]]
check "outgoing strike 0.2 V below ground fails" [expr {![clean $result]}]
set result [run [dict create depth {4 0.2}]]
check "incoming strike 0.2 V above VDD fails" [expr {![clean $result]}]
set result [run [dict create depth {0 0.35 4 0.35}]]
check "0.35 V beyond the rails passes" [clean $result]

# start levels: core nodes within 10% of their rail, section nodes 0.3 V beyond their partner
set result [run [dict create start {0 -0.36}]]
check "high core node at 80% of VDD fails" [expr {![clean $result]}]
set result [run [dict create start {4 0.27}]]
check "low core node at 15% of VDD fails" [expr {![clean $result]}]
set result [run [dict create partner {8 0.85}]]
check "high section node 0.25 V above its partner fails" [expr {![clean $result]}]
set result [run [dict create partner {8 0.75}]]
check "high section node 0.35 V above its partner passes" [clean $result]
set result [run [dict create partner {5 0.75}]]
check "high p-section node 0.35 V above its partner passes" [clean $result]
set result [run [dict create partner {5 0.85}]]
check "high p-section node 0.25 V above its partner fails" [expr {![clean $result]}]

# bits at the pins
set result [run [dict create flips {{3 0}}]]
check "one wrong bit in a read back" [expr {[dict get $result bits_lost] == 1 && [dict get $result read_errors] == 0}]
set result [run [dict create flips {{16 0} {17 0}}]]
check "disturbed read counted apart" [expr {[dict get $result bits_lost] == 1 && [dict get $result read_errors] == 1}]
set result [run [dict create flips {{20 0}}]]
check "a bit lost to a sequence counts apart" [expr {[dict get $result sequence_lost] == 1 && [dict get $result bits_lost] == 0}]
set result [run [dict create flips {{10 0} {11 0}}]]
check "a bit seen wrong by two reads counts once" [expr {[dict get $result bits_lost] == 1}]
set result [run [dict create flips {{4 0} {11 0}}]]
check "a bit lost again after a rewrite counts twice" [expr {[dict get $result bits_lost] == 2}]
set result [run [dict create flips {{13 0} {14 0}}]]
check "wrong bits of two words count twice" [expr {[dict get $result bits_lost] == 2}]

# pattern rules
check "a strike on a cell not written since its last strike is refused" \
    [catch {seu::strikes {{W 0 P {{0 Q after}}} {R 0 P} {R 0 P {{0 QB after}}} {R 0 P}}}]
check "a write before a read back is refused" [catch {seu::strikes {{W 0 P {{0 Q after}}} {W 0 P} {R 0 P}}}]
check "a second strike before a read back is refused outside a sequence" \
    [catch {seu::strikes {{W 0 P {{0 Q after}}} {W 1 P {{0 QB during}}} {R 0 P}}}]
check "a sequence of strikes is accepted" \
    [expr {![catch {seu::strikes {{W 0 P {{0 Q after sequence}}} {W 1 P {{0 QB after sequence}}} {R 0 P}}}]}]

# CI pattern: Q and QB in both states after a write, after a read and one period on; QP and QNB
# in both states one period on; CK, CKB, a read under a strike, and four strikes on one cell
set binding {}
set sequence 0
foreach strike [seu::strikes] {
    lassign $strike k row node when direction level group
    if {$group eq "sequence"} { incr sequence; continue }
    lappend binding "$node $level $when [lindex $seu::cycles $k 0]"
}
set covered 1
foreach node {Q QB} {
    foreach level {0 1} {
        foreach case {"after W" "after R" "period W"} {
            if {"$node $level $case" ni $binding} { set covered 0 }
        }
    }
}
foreach node {QP QNB} {
    foreach level {0 1} {
        if {"$node $level period W" ni $binding} { set covered 0 }
    }
}
check "CI pattern strikes Q, QB, QP and QNB in both states" $covered
check "CI pattern strikes CK, CKB and a read" [expr {[lsearch $binding "CK * during *"] >= 0 && [lsearch $binding "CKB * during *"] >= 0 && [lsearch $binding "Q * during R"] >= 0}]
check "CI pattern strikes one cell four times in a row" [expr {$sequence == 4}]

# inputs that must stop the script
set script [file join $root benches seu_post.tcl]
proc exits_nonzero {args} {
    global env
    set env(SIGNOFF_VDD) 1.8
    return [catch {exec tclsh {*}$args 2>@1} output]
}
check "missing file fails" [exits_nonzero $script 20 [file join $work none.dat]]

# broken copies of a good waveform file, made here because waveform files are not committed
set good [file join $work good.dat]
synthesize $good {}
set handle [open $good r]
set lines [split [string trimright [read $handle] "\n"] "\n"]
close $handle
proc write_lines {name lines} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}
set pattern [write_lines pattern.tcl [list "namespace eval seu { variable cycles {$cycles} }"]]
set garbled [write_lines garbled.dat [lreplace $lines 40 40 "1.0e-9 abc"]]
set short [write_lines short.dat [lrange $lines 0 3]]
set header [lindex $lines 0]
set keep [lsearch -all -not -glob $header "i(*"]
set stripped [lmap line $lines {join [lmap i $keep {lindex $line $i}] " "}]
set no_strike [write_lines no_strike.dat $stripped]
check "good copy passes" [expr {![exits_nonzero $script -pattern $pattern 20 $good]}]
check "garbled file fails" [exits_nonzero $script -pattern $pattern 20 $garbled]
check "short file fails" [exits_nonzero $script -pattern $pattern 20 $short]
check "file without a strike column fails" [exits_nonzero $script -pattern $pattern 20 $no_strike]
check "bad period fails" [exits_nonzero $script -pattern $pattern twenty $good]

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

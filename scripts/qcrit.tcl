#!/usr/bin/env tclsh
# Critical charge and strike-time sweep of one bit cell, three ngspice runs at a time
# Usage, from the repository root: tclsh scripts/qcrit.tcl qcrit|sweep OUT_DIR

proc fail {message} {
    puts stderr "qcrit: $message"
    exit 2
}

if {[llength $argv] != 2 || [lindex $argv 0] ni {qcrit sweep}} {
    fail "usage: tclsh scripts/qcrit.tcl qcrit|sweep OUT_DIR"
}
lassign $argv task out_dir
set jobs 3

# name process temperature supply period slot width wait mode; width and wait are the CK
# pulse and the WEP wait that the timing block makes at that corner
set corners {
    lv   ss -40 1.4  100n 10n 5.9n  1.67n "low-voltage mode"
    fast ss -40 1.62 20n  5n  2.24n 0.9n  "fast mode"
}
set core_nodes {q qb q2 qb2}
set section_nodes {qp qpb qn qnb}
array set partner {q q qb qb q2 q2 qb2 qb2 qp qpb qpb qp qn qnb qnb qn}

# charge of the strike at scale 1, and the bisection's cap and steps
set unit_pc 0.70
set cap_pc 20.0
set steps 8

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# each pattern must match exactly one line of the deck
proc substitute {text edits deck} {
    foreach {pattern replacement} $edits {
        set count [regsub -all -line -- $pattern $text $replacement text]
        if {$count != 1} { fail "$deck: '$pattern' matched $count lines" }
    }
    return $text
}

# level of a node in hold (1 high) with bit stored in Q
proc level {node bit} {
    expr {$node in {q q2 qpb qnb} ? $bit : 1 - $bit}
}

# Reverse-biased drain: a core node takes outgoing charge when high and incoming when low, the
# p-section only incoming and the n-section only outgoing.
proc direction {node bit} {
    switch -- $node {
        qp - qpb { return -1 }
        qn - qnb { return 1 }
        default { return [expr {[level $node $bit] ? 1 : -1}] }
    }
}

proc case_line {node bit extra} {
    set line ".param bit=$bit $extra"
    foreach other {q qb q2 qb2 qp qpb qn qnb} {
        append line " s_$other=[expr {$other eq $node ? [direction $node $bit] : 0}]"
    }
    return $line
}

proc corner_edits {corner} {
    lassign $corner name process temperature supply period slot width wait
    return [list \
        {^\.lib .*$} ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        {^\.temp .*$} ".temp $temperature" \
        {^\.param supply=.*$} ".param supply=$supply period=$period slot=$slot width=$width wait=$wait"]
}

# value in seconds of a SPICE number with an n or p suffix
proc seconds {value} {
    if {![regexp {^([0-9.]+)([np]?)$} $value -> number suffix]} { fail "bad time $value" }
    return [expr {$number * [dict get {n 1e-9 p 1e-12 {} 1.0} $suffix]}]
}

# Runs: each is {folder deck}; ngspice runs from the repository root and its output goes to
# run.log in the folder. The exit status of each is kept in status(folder).
proc launch {} {
    global queue running status
    while {$running < $::jobs && [llength $queue] > 0} {
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set log [open [file join $folder run.log] w]
        set pipe [open [list | ngspice -b [file join $folder deck.sp] 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $log $folder]
        incr running
    }
    if {$running == 0} { set ::finished 1 }
}

proc collect {pipe log folder} {
    global running status
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status($folder) 0
    if {[catch {close $pipe} message options]} {
        set status($folder) [lindex [dict get $options -errorcode] end]
    }
    close $log
    incr running -1
    puts "qcrit: [expr {$status($folder) == 0 ? "done" : "FAILED"}] $folder"
    launch
}

proc run_all {folders} {
    global queue running
    set queue $folders
    set running 0
    set ::finished 0
    launch
    if {!$::finished} { vwait ::finished }
}

# key value pairs of the lines of a log that start with prefix
proc records {folder prefix} {
    set found {}
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {$line eq $prefix || [string match "$prefix *" $line]} { lappend found [lrange $line 2 end] }
    }
    return $found
}

proc number {record key folder} {
    if {![dict exists $record $key] || ![string is double -strict [dict get $record $key]]} {
        error "$folder: no $key in '$record'"
    }
    return [dict get $record $key]
}

# Bisection of one case from its log. The scales must follow the schedule that the deck should
# have run, so a deck that went astray fails here. Returns {kept lost below} in pC, where kept
# is empty when the cap held and lost is empty when nothing flipped.
proc bisection {folder} {
    global unit_pc cap_pc steps status
    if {$status($folder) != 0} { error "$folder: ngspice exit $status($folder)" }
    if {[llength [records $folder "qcrit done"]] != 1} { error "$folder: did not finish" }
    set cap [expr {$cap_pc / $unit_pc}]
    set low 1.0
    set high $cap
    set bottom 0.1
    set index 0
    set below 0
    set lines [records $folder "qcrit step"]
    foreach line $lines {
        set record [lrange $line 1 end]
        if {[lindex $line 0] != $index} { error "$folder: step [lindex $line 0] where $index was due" }
        set scale [number $record scale $folder]
        set kept [number $record kept $folder]
        incr ::retries [expr {int([number $record retried $folder])}]
        if {[number $record finished $folder] != 1} { error "$folder: step $index stopped early" }
        if {[number $record tfall $folder] <= 0} { error "$folder: step $index has no CK fall" }
        if {abs([number $record onset_ps $folder]) > 5} { error "$folder: step $index onset off by [dict get $record onset_ps] ps" }
        set due [expr {$index == 0 ? 0.0 : $index == 1 ? $cap : $index == 2 ? 1.0 : sqrt($low * $high)}]
        if {abs($scale - $due) > 1e-4 * max($due, 1.0)} { error "$folder: step $index at scale $scale, not $due" }
        switch -- $index {
            0 { if {!$kept} { error "$folder: the bit is lost without a strike" } }
            1 { if {$kept} { return [list [expr {$cap * $unit_pc}] {} 0] } }
            2 { if {!$kept} { set below 1; set high 1.0; set low $bottom } }
            default { if {$kept} { set low $scale } else { set high $scale } }
        }
        incr index
    }
    if {$index != $steps + 3} { error "$folder: [llength $lines] steps in the log" }
    return [list [expr {$low * $unit_pc}] [expr {$high * $unit_pc}] $below]
}

# one strike of a sweep log, checked
proc strike_record {folder line} {
    foreach key {delay_ns finished retried kept onset_ps vstart vpartner landed recovery_ns unrecovered window_ns} {
        number $line $key $folder
    }
    if {[dict get $line finished] != 1} { error "$folder: strike at [dict get $line delay_ns] ns stopped early" }
    if {abs([dict get $line onset_ps]) > 5} { error "$folder: onset off by [dict get $line onset_ps] ps" }
    if {[dict get $line vstart] == -9 || [dict get $line vpartner] == -9} { error "$folder: no start level" }
    return $line
}

proc sweep_records {folder} {
    global status
    if {$status($folder) != 0} { error "$folder: ngspice exit $status($folder)" }
    if {[llength [records $folder "sweep done"]] != 1} { error "$folder: did not finish" }
    set free [records $folder "sweep free"]
    if {[llength $free] != 1} { error "$folder: no strike-free pass" }
    set free [lindex $free 0]
    incr ::retries [expr {int([number $free retried $folder])}]
    if {[number $free finished $folder] != 1 || [number $free kept $folder] != 1 || [number $free tfall $folder] <= 0} {
        error "$folder: strike-free pass failed: $free"
    }
    set strikes {}
    foreach line [records $folder "sweep strike"] { lappend strikes [strike_record $folder $line] }
    if {[llength $strikes] != 5} { error "$folder: [llength $strikes] strikes in the log" }
    return $strikes
}

# deck and folder of every case
set root [pwd]
if {![file exists [file join $root benches/blocks/qcrit_body.sp]]} { fail "run from the repository root" }
set template [read_text [file join $root benches/blocks/$task.sp]]
set cases {}
foreach {name process temperature supply period slot width wait mode} $corners {
    set corner [list $name $process $temperature $supply $period $slot $width $wait]
    set edits [corner_edits $corner]
    set timings [expr {$task eq "qcrit" ? [list 0.1ns 100p 1 period $period 2] : {all {} {}}}]
    set nodes [expr {$task eq "qcrit" ? [concat $core_nodes $section_nodes] : {q qb qp qnb}}]
    foreach {timing delay nread} $timings {
        foreach node $nodes {
            foreach bit {1 0} {
                set folder [file join $out_dir $name $timing ${node}_$bit]
                file mkdir $folder
                set case_edits $edits
                if {$task eq "qcrit"} {
                    lappend case_edits {^\.param bit=.*$} [case_line $node $bit "delay=$delay nread=$nread"]
                } else {
                    set section [expr {$node in $section_nodes}]
                    lappend case_edits {^\.param bit=.*$} [case_line $node $bit "high=[level $node $bit] section=$section"]
                    lappend case_edits {^set node = .*$} "set node = $node"
                    lappend case_edits {^set partner = .*$} "set partner = $partner($node)"
                }
                write_text [file join $folder deck.sp] [substitute $template $case_edits $task.sp]
                lappend cases [list $folder $name $mode $supply $period $timing $node $bit]
            }
        }
    }
}

# the 0.1 ns cases go first, so that they finish if the period cases are stopped
set order {}
foreach case $cases { if {[lindex $case 5] ne "period"} { lappend order [lindex $case 0] } }
foreach case $cases { if {[lindex $case 5] eq "period"} { lappend order [lindex $case 0] } }

# Other work can edit the cells while the runs go on, so the inputs must read the same after
# the runs as before them.
set inputs {cells/bitcell.sp cells/precharge.sp cells/write_driver.sp benches/strike.sp
    benches/blocks/qcrit_body.sp}
lappend inputs benches/blocks/$task.sp
set before {}
foreach path $inputs { lappend before [read_text [file join $root $path]] }
set start [clock seconds]
run_all $order
foreach path $inputs text $before {
    if {[read_text [file join $root $path]] ne $text} { fail "$path changed during the runs" }
}
set minutes [expr {([clock seconds] - $start) / 60.0}]

set broken 0
set retries 0
set findings {}
set table {}
if {$task eq "qcrit"} {
    append table [format "%-5s %-17s %-8s %-5s %-4s %-5s %-4s %-14s %s\n" \
        corner mode strike node Q level dir "critical pC" "bracket pC"]
    foreach case $cases {
        lassign $case folder name mode supply period timing node bit
        set when [expr {$timing eq "period" ? "+$period" : "+0.1ns"}]
        set prefix [format "%-5s %-17s %-8s %-5s %-4s %-5s %-4s" $name "$mode $supply V" $when \
            [string toupper $node] $bit [expr {[level $node $bit] ? "high" : "low"}] \
            [expr {[direction $node $bit] > 0 ? "out" : "in"}]]
        if {[catch {bisection $folder} result]} {
            puts stderr "qcrit: $result"
            incr broken
            append table "$prefix did not finish ($folder)\n"
            continue
        }
        lassign $result kept lost below
        if {$lost eq ""} {
            append table [format "%s %-14s %s\n" $prefix "> [format %.1f $kept]" "kept at the cap"]
        } else {
            append table [format "%s %-14.3f %.3f to %.3f\n" $prefix $lost $kept $lost]
        }
        if {$below} { lappend findings "[string toupper $node] with Q=$bit, $name $supply V, strike $when: [format %.3f $lost] pC" }
    }
} else {
    # per corner and strike time: bits lost, strikes landed, worst recovery
    set details [format "%-5s %-4s %-2s %8s  %-5s %-6s %7s %7s %9s\n" corner node Q "delay ns" bit landed "start V" "partner" "recov ns"]
    append table [format "%-5s %-17s %-8s %-9s %-8s %-16s %s\n" corner mode strike "bits lost" landed \
        "worst core ns" "worst section ns"]
    foreach {name process temperature supply period slot width wait mode} $corners {
        set results {}
        foreach case $cases {
            lassign $case folder corner - - - - node bit
            if {$corner ne $name} continue
            if {[catch {sweep_records $folder} strikes]} {
                puts stderr "qcrit: $strikes"
                incr broken
                continue
            }
            foreach strike $strikes {
                lappend results [list $node $bit $strike]
                dict with strike {
                    set against [expr {$node in $section_nodes ? [format %.3f $vpartner] : "-"}]
                    append details [format "%-5s %-4s %-2s %8.1f  %-5s %-6s %7.3f %7s %9.3f %s\n" $name \
                        [string toupper $node] $bit $delay_ns [expr {$kept ? "kept" : "lost"}] \
                        [expr {$landed ? "yes" : "no"}] $vstart $against $recovery_ns \
                        [expr {$unrecovered ? "not back" : ""}]]
                    incr retries [expr {int($retried)}]
                }
            }
        }
        foreach delay [list 0.1 0.3 1 3 [format %g [expr {[seconds $period] * 1e9}]]] {
            set lost 0
            set landed 0
            set count 0
            array set worst {core -1 section -1}
            array set worst_label {core "" section ""}
            foreach result $results {
                lassign $result node bit strike
                if {abs([dict get $strike delay_ns] - $delay) > 1e-6} continue
                incr count
                if {![dict get $strike kept]} {
                    incr lost
                    lappend findings "[string toupper $node] with Q=$bit, $name $supply V, strike +${delay} ns: bit lost at 0.70 pC"
                }
                incr landed [expr {int([dict get $strike landed])}]
                set kind [expr {$node in $section_nodes ? "section" : "core"}]
                set recovery [dict get $strike recovery_ns]
                set label [format %.2f $recovery]
                if {[dict get $strike unrecovered]} {
                    set recovery [dict get $strike window_ns]
                    set label [format ">%.1f" $recovery]
                }
                if {$recovery > $worst($kind)} {
                    set worst($kind) $recovery
                    set worst_label($kind) "$label [string toupper $node] Q=$bit"
                }
            }
            if {$count != 8} { incr broken; set worst_label(core) "$count of 8 ran" }
            append table [format "%-5s %-17s %-8s %-9s %-8s %-16s %s\n" $name "$mode $supply V" "+${delay}ns" \
                "$lost of $count" "$landed of $count" $worst_label(core) $worst_label(section)]
        }
    }
}
append table [format "\nschematic, ss, -40 C, %d runs, %.1f min, %d simulations repeated at 19 ps steps\n" \
    [llength $cases] $minutes $retries]
write_text [file join $out_dir table.txt] $table
if {$task eq "sweep"} { write_text [file join $out_dir strikes.txt] $details }
puts -nonewline $table

foreach finding $findings { puts "qcrit: finding: $finding" }
if {$broken} { puts stderr "qcrit: $broken cases did not give a result"; exit 2 }
exit [expr {[llength $findings] > 0}]

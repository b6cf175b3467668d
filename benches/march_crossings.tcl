#!/usr/bin/env tclsh
# Block benches at the crossings of the specification's ranges, one at a time
# Usage, from the repository root: tclsh benches/march_crossings.tcl OUT_DIR [CASE ...]

# name process temperature supply mode period
set cases {
    ff_hot_1v62  ff 125 1.62 0 20n
    ff_hot_1v4   ff 125 1.4  1 100n
    ss_hot_1v4   ss 125 1.4  1 100n
    ff_cold_1v98 ff -40 1.98 0 20n
}

# line that closes each bench's output; a run without it did not finish
set closing {
    cell_current {^sections_not_set }
    bitcell      {^bits_lost }
    column       {^errors }
    row_decoder  {^ckb_strike_v = }
    ctrl         {^errors = }
}

proc fail {message} {
    puts stderr "march_crossings: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# each pattern must match exactly one line of the deck
proc substitute {text edits deck} {
    foreach {pattern replacement} $edits {
        set count [regsub -all -line -- $pattern $text $replacement text]
        if {$count != 1} { fail "$deck: '$pattern' matched $count lines" }
    }
    return $text
}

proc corner_edits {process temperature} {
    return [list \
        {^\.lib (\S+) \w+$} ".lib \\1 $process" \
        {^\.temp .*$} ".temp $temperature"]
}

# Runs one deck copy and returns its log text, or {} after noting why the run is void. Wall time
# and peak memory go to NAME.time.
proc run_deck {folder name text bench} {
    global closing void
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $folder $name.log]
    set status [catch {exec /usr/bin/time -f "wall_s %e peak_kb %M" -o [file join $folder $name.time] \
        ngspice -b $deck > $log 2>@1} message]
    set output [read_text $log]
    set why {}
    if {$status} {
        set why "ngspice failed ($message)"
    } elseif {[regexp -line -nocase {^\s*error\s*:.*$} $output line]} {
        set why "'$line'"
    } elseif {![regexp -line [dict get $closing $bench] $output]} {
        set why "no closing line"
    }
    if {$why eq ""} { return $output }
    lappend void "$deck: $why, see $log"
    puts stderr "march_crossings: $deck: $why"
    return {}
}

if {[llength $argv] < 1} { fail "usage: march_crossings.tcl OUT_DIR \[CASE ...\]" }
set out [lindex $argv 0]
set chosen [lrange $argv 1 end]
set void {}

foreach {name process temperature supply mode period} $cases {
    if {[llength $chosen] && [lsearch -exact $chosen $name] < 0} continue
    set folder [file join $out $name]
    file mkdir $folder
    set corner [corner_edits $process $temperature]

    # CK pulse and WEP wait of the real timing block at this crossing, for the bit-cell bench
    set cell_period [expr {$mode ? "100n" : "30n"}]
    set text [substitute [read_text benches/blocks/cell_current.sp] [concat $corner [list \
        {^\.param supply=\S+ mode=\S+ period=\S+$} ".param supply=$supply mode=$mode period=$cell_period"]] cell_current]
    set output [run_deck $folder cell_current $text cell_current]
    set pulses {}
    set waits {}
    foreach {- pulse wait} [regexp -all -inline -line {pulse_ns (\S+) wep_delay_ps (\S+)} $output] {
        if {![string is double -strict $pulse] || ![string is double -strict $wait]} { fail "$name: unparsed pulse '$pulse' or wait '$wait'" }
        lappend pulses $pulse
        lappend waits $wait
    }
    if {[llength $pulses] == 0} { fail "$name: no write pulse in the cell_current run" }
    set width [format %.3f [tcl::mathfunc::min {*}$pulses]]
    set wait [format %.3f [expr {[tcl::mathfunc::max {*}$waits] / 1000.0}]]
    # The bench turns DIN 1 ns before each slot, so a pulse must end 1.55 ns before the next slot
    set slot [expr {$width + 1.55 < 5.0 ? 5 : 10}]
    if {$width + 1.55 >= $slot} { fail "$name: a $width ns pulse does not fit the bit-cell bench's slot" }

    set text [substitute [read_text benches/blocks/bitcell.sp] [concat $corner [list \
        {^\.param supply=\S+ period=\S+$} ".param supply=$supply period=$period" \
        {^\.param slot=\S+ width=\S+ wait=\S+ edge=(\S+)$} ".param slot=${slot}n width=${width}n wait=${wait}n edge=\\1"]] bitcell]
    run_deck $folder bitcell $text bitcell

    set text [substitute [read_text benches/blocks/column.sp] [concat $corner [list \
        {^\.param supply=\S+ idle=\S+$} ".param supply=$supply idle=$period"]] column]
    run_deck $folder column $text column

    foreach bench {row_decoder ctrl} {
        set text [substitute [read_text benches/blocks/$bench.sp] [concat $corner [list \
            {^\.param vdd=\S+$} ".param vdd=$supply"]] $bench]
        run_deck $folder $bench $text $bench
    }
    puts "$name: done (bit-cell pulse ${width} ns, WEP wait ${wait} ns)"
}

if {[llength $void]} { fail "void runs:\n[join $void \n]" }

#!/usr/bin/env tclsh
# Writes the offset probe's own deck: the header of a mismatch run's deck and the probe circuit
# Usage: tclsh benches/mismatch_probe_deck.tcl RUN_DECK PROBE_DECK PROBE_CIRCUIT

proc fail {message} {
    puts stderr "mismatch_probe_deck: $message"
    exit 1
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} { fail "usage: mismatch_probe_deck.tcl RUN_DECK PROBE_DECK PROBE_CIRCUIT" }
    lassign $argv run_deck probe_deck probe_circuit

    # A stale deck from an earlier run must not be simulated in place of this one.
    file delete -force $probe_deck

    if {![file readable $run_deck]} { fail "no run deck $run_deck" }
    if {![file readable $probe_circuit]} { fail "no probe circuit $probe_circuit" }
    set handle [open $run_deck r]
    set lines [split [read $handle] "\n"]
    close $handle

    # title, models, seed, temperature, supply and the cells, as signoff wrote them
    set end [lsearch -regexp $lines {^\.include\s+"?cells\.spice"?\s*$}]
    if {$end < 1} { fail "$run_deck has no title and header ahead of .include cells.spice" }
    set header [lrange $lines 0 $end]
    if {[lsearch -regexp $header {^\.option\s+seed=}] < 0} { fail "$run_deck sets no seed ahead of its cells" }

    set handle [open $probe_deck w]
    puts $handle [join $header "\n"]
    puts $handle ".include $probe_circuit"
    puts $handle ".end"
    close $handle
}

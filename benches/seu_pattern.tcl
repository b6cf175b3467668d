# Strike test pattern, shared by the stimulus generator and the measurement

namespace eval seu {
    # word A5C3 stores a one in column 0, its complement a zero
    variable word 0xA5C3
    variable mask 0xFFFF
    variable core_nodes {Q QB Q2 QB2}
    variable section_nodes {QP QPB QN QNB}

    # Rows 0 and 1 hold a one in column 0, rows 2 and 3 a zero. A strike is {row node when
    # ?sequence?}, timed from the CK of the row that its cycle accesses:
    #   after   0.1 ns after that CK falls through 10% of VDD
    #   period  one period after that fall, as the next access ends
    #   during  300 ps after that CK rises through half supply, inside the access
    # Every binding strike hits a cell written since its last strike, and is read back before
    # the row is struck or written again. Section nodes are struck one period after the write
    # only, because 0.1 ns after CK falls both nodes of a section still sit at the access level.
    # The strikes marked sequence hit one cell four times between its write and its read.
    # Rows 0 to 3 first take the complement of their data, so that the first data write flips
    # each cell and drives the high node of its p-section from CK. The p-section's latch cannot
    # raise that node in hold at -40 C (its PMOS carries femtoamperes there), so a section left
    # at the operating point's mid level would stay there.
    variable cycles {
        {W 0 N}
        {W 2 P}
        {W 1 N}
        {W 3 P}
        {W 0 P {{0 Q after}}}
        {W 2 N {{2 Q after}}}
        {W 1 P {{1 QB after}}}
        {W 3 N {{3 QB after}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P}
        {W 2 N}
        {R 0 P {{0 Q after}}}
        {R 2 N {{2 Q after}}}
        {W 1 P}
        {W 3 N}
        {R 1 P {{1 QB after}}}
        {R 3 N {{3 QB after}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P {{0 Q period}}}
        {W 2 N {{2 Q period}}}
        {W 1 P {{1 QB period}}}
        {W 3 N {{3 QB period}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P {{0 QP period}}}
        {W 2 N {{2 QP period}}}
        {W 1 P {{1 QNB period}}}
        {W 3 N {{3 QNB period}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P}
        {W 2 N {{0 CK during}}}
        {W 1 P {{2 CKB during}}}
        {R 0 P}
        {R 2 N}
        {R 0 P {{1 Q during}}}
        {R 1 P}
        {W 3 N {{3 Q after sequence}}}
        {R 0 P {{3 QP after sequence}}}
        {R 1 P {{3 QB after sequence}}}
        {R 2 N {{3 QNB after sequence}}}
        {R 3 N}
    }

    # A strike during an access starts this long after the accessed row's CK rises through
    # half supply, so that it peaks early in the pulse while the bitlines are still moving.
    variable during_delay 300e-12
    variable after_delay 100e-12

    proc value {symbol} {
        variable word
        variable mask
        switch -- $symbol {
            P { return [expr {$word & $mask}] }
            N { return [expr {~$word & $mask}] }
            default { error "unknown data symbol '$symbol'" }
        }
    }

    proc count {} {
        variable cycles
        return [llength $cycles]
    }

    proc edge {k period} {
        return [expr {($k + 1) * $period}]
    }

    proc stop {period} {
        return [expr {([count] + 1) * $period}]
    }

    # Every strike as {cycle row node when direction level group}, in pattern order, where
    # level is the bit that column 0 of the struck row holds and group is case or sequence.
    # The rules of the pattern are checked here, so a wrong edit fails the generator and post.
    proc strikes {{pattern {}}} {
        variable cycles
        if {$pattern eq ""} { set pattern $cycles }
        set stored [dict create]
        set fresh [dict create]
        set pending [dict create]
        set result {}
        set k 0
        foreach cycle $pattern {
            lassign $cycle op row data hits
            set disturbed 0
            foreach hit $hits {
                lassign $hit struck node when
                if {$when eq "during" && $node ni {CK CKB}} { set disturbed 1 }
            }
            if {[dict exists $pending $row]} {
                lassign [dict get $pending $row] since group
                if {$op eq "W"} { error "row $row is written at cycle $k before its strike at cycle $since is read back" }
                if {$since >= $k} { error "row $row is accessed at cycle $k as its strike lands" }
                if {!$disturbed} { dict unset pending $row }
            }
            if {$op eq "W"} {
                dict set stored $row [expr {[value $data] & 1}]
                dict set fresh $row 1
            }
            foreach hit $hits {
                lassign $hit struck node when group
                if {$group eq ""} { set group case }
                if {$group ni {case sequence}} { error "unknown strike group '$group'" }
                if {$when ni {after period during}} { error "unknown strike time '$when'" }
                if {![dict exists $stored $struck]} { error "row $struck is struck before it is written" }
                if {$when ne "during" && $struck != $row && $group ne "sequence"} {
                    error "row $struck is struck at cycle $k from the access of row $row"
                }
                if {[dict exists $pending $struck]} {
                    lassign [dict get $pending $struck] since earlier
                    if {$group ne "sequence" || $earlier ne "sequence"} {
                        error "row $struck is struck again at cycle $k before it is read back"
                    }
                } elseif {![dict get $fresh $struck]} {
                    error "row $struck is struck at cycle $k without a write since its last strike"
                }
                dict set fresh $struck 0
                set level [dict get $stored $struck]
                set strike [list $k $struck $node $when [direction $node $level] $level $group]
                dict set pending $struck [list [landing $strike] $group]
                lappend result $strike
            }
            incr k
        }
        if {[dict size $pending] > 0} { error "rows [dict keys $pending] are never read back" }
        return $result
    }

    # cycle in which a strike lands: a period strike lands in the access after its own
    proc landing {strike} {
        lassign $strike k row node when
        return [expr {$when eq "period" ? $k + 1 : $k}]
    }

    # Core nodes are struck at their reverse-biased drain. The p-section has only p drains
    # and CK carries p-set sources, so those take incoming charge, the rest outgoing.
    proc direction {node level} {
        variable core_nodes
        if {[lsearch -exact $core_nodes $node] >= 0} {
            return [expr {[node_high $node $level] ? "out" : "in"}]
        }
        switch -- $node {
            QP - QPB - CK { return in }
            QN - QNB - CKB { return out }
            default { error "unknown node '$node'" }
        }
    }

    # hold level of a storage node when column 0 holds the given bit
    proc node_high {node level} {
        switch -- $node {
            Q - Q2 - QPB - QNB { return $level }
            QB - QB2 - QP - QN { return [expr {!$level}] }
            default { error "unknown node '$node'" }
        }
    }

    # the other node of a section
    proc partner {node} {
        switch -- $node {
            QP { return QPB }
            QPB { return QP }
            QN { return QNB }
            QNB { return QN }
            default { error "node '$node' has no section partner" }
        }
    }
}

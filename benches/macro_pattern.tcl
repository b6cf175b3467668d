# Macro test pattern, shared by the stimulus generator and the measurement

namespace eval pattern {
    # word A5C3 and its complement cover both values in every bit
    variable word 0xA5C3
    variable mask 0xFFFF

    # op address data; edge k is at (k+1) periods, inputs change half a period before it
    # The first three cycles leave words 0 and 15 and Q at the complements of what follows, so
    # every write of cycles 3 to 6 flips all 16 bits and every read changes all 16 outputs.
    variable cycles {
        {W 0  N}
        {W 15 P}
        {R 0  N}
        {W 0  P}
        {R 0  P}
        {W 15 N}
        {R 15 N}
        {W 5  P reset}
        {R 0  P}
        {R 15 N}
    }

    # mean supply current is taken over these alternating writes and reads
    variable current_cycles {3 6}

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

    # length of the run: one idle period after the last edge
    proc stop {period} {
        return [expr {([count] + 1) * $period}]
    }
}

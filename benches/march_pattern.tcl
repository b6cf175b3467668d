# March pattern over all 16 words, shared by the stimulus generator and the measurement

namespace eval march {
    variable mask 0xFFFF

    # Each nibble is a different bijection of the address, so every word differs from every
    # other, every bit holds both values across the array, and no word of the complement
    # pass equals a word of the first pass.
    proc word {address} {
        if {![string is integer -strict $address] || $address < 0 || $address > 15} {
            error "no word at address '$address'"
        }
        set low $address
        set second [rotate [expr {~$address & 0xF}] 1]
        set third [rotate [expr {$address ^ 0x5}] 2]
        set high [expr {(5 * $address + 3) & 0xF}]
        return [expr {$low | ($second << 4) | ($third << 8) | ($high << 12)}]
    }

    proc rotate {nibble places} {
        return [expr {(($nibble << $places) | ($nibble >> (4 - $places))) & 0xF}]
    }

    # data symbols: Pa is the word of address a, Na its complement
    proc value {symbol} {
        variable mask
        if {![regexp {^([PN])(\d+)$} $symbol -> kind address]} {
            error "unknown data symbol '$symbol'"
        }
        set data [word $address]
        if {$kind eq "N"} { set data [expr {~$data & $mask}] }
        return $data
    }

    # write up, read up, write complements down, read down
    proc build {} {
        set cycles {}
        for {set a 0} {$a < 16} {incr a} { lappend cycles [list W $a P$a] }
        for {set a 0} {$a < 16} {incr a} { lappend cycles [list R $a P$a] }
        for {set a 15} {$a >= 0} {incr a -1} { lappend cycles [list W $a N$a] }
        for {set a 15} {$a >= 0} {incr a -1} { lappend cycles [list R $a N$a] }
        return $cycles
    }
    variable cycles [build]

    proc count {} {
        variable cycles
        return [llength $cycles]
    }

    # edge k is at (k+1) periods, inputs change half a period before it
    proc edge {k period} {
        return [expr {($k + 1) * $period}]
    }

    # one idle period after the last edge
    proc stop {period} {
        return [expr {([count] + 1) * $period}]
    }
}

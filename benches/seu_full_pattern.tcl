# Strike pattern over the storage nodes that the CI pattern leaves out (Q2, QB2, QPB and QN),
# in both stored states, on the CI pattern's rules and procedures

source [file join [file dirname [info script]] seu_pattern.tcl]

namespace eval seu {
    # Rows 0 and 1 hold a one in column 0, rows 2 and 3 a zero. Q2 and QB2 are struck 0.1 ns
    # after a write, 0.1 ns after a read and one period after a write, QPB and QN one period
    # after a write, each in both states and on a cell flipped by a write before its first strike.
    variable cycles {
        {W 0 N}
        {W 2 P}
        {W 1 N}
        {W 3 P}
        {W 0 P {{0 Q2 after}}}
        {W 2 N {{2 Q2 after}}}
        {W 1 P {{1 QB2 after}}}
        {W 3 N {{3 QB2 after}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P}
        {W 2 N}
        {R 0 P {{0 Q2 after}}}
        {R 2 N {{2 Q2 after}}}
        {W 1 P}
        {W 3 N}
        {R 1 P {{1 QB2 after}}}
        {R 3 N {{3 QB2 after}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P {{0 Q2 period}}}
        {W 2 N {{2 Q2 period}}}
        {W 1 P {{1 QB2 period}}}
        {W 3 N {{3 QB2 period}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
        {W 0 P {{0 QPB period}}}
        {W 2 N {{2 QPB period}}}
        {W 1 P {{1 QN period}}}
        {W 3 N {{3 QN period}}}
        {R 0 P}
        {R 2 N}
        {R 1 P}
        {R 3 N}
    }
}

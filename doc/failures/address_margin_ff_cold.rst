Address margin under its target at ff, -40 C, 1.98 V
====================================================

WLEN must rise at least 150 ps after the last predecoded address line settles at ff, 1.98 V and
at ss, 1.62 V and 1.4 V (finding 7 of the design review). The timing block bench
(``benches/blocks/timing.sp``) at the crossing ff, -40 C, 1.98 V gave 148.2 ps (schematic,
build/cross/timing/ff_cold_1v98). The same bench gave 198 ps at tt, 1.8 V, 463 ps at ss, -40 C,
1.4 V and 377 ps at ss, 125 C, 1.4 V. Every access still decoded its own row (access_errors 0),
so the address did settle first, with 1.8 ps less margin than the design asked for.

Cause: the margin is the difference of two gate-delay paths that both speed up at the fast and
cold corner, the address flop and predecoder on one side and the flop copy, latch copies and
inverter chain of the WLEN delay on the other. It shrinks roughly in proportion to the gate delay
and is smallest where the gates are fastest, and ff at -40 C is faster than ff at 125 C.

Fix (``cells/timing.sp``, WLEN driver): the predecoder copy's output READY now passes through one
more inverter pair, of the size of the chain's second stage (2.0/1.0 um), before it reaches the
WLEN NAND. We first put the pair after the NAND, as first proposed. That gave 185 ps at ff, -40 C,
1.98 V, but the falling edge of WLEN also runs through the chain, so every WLEN pulse grew by the
pair's delay (106 ps in a fast-mode read at ss, -40 C, 1.4 V). Ahead of the NAND the pair only
delays READY, and ACC alone ends the pulse, so the read pulses keep their widths (within 0.1 ps
at every crossing below) and the replica tuning still holds. The write pulses moved by less than
1 ps except at ss, -40 C, 1.4 V, where the fast-mode one grew by 8 ps and the low-voltage one
shrank by 35 ps (5.270 to 5.236 ns). We have not looked into that shift.

The timing block bench was rerun before (origin/main) and after the change, schematic, on a copy
of the deck with the ``.lib`` section, ``.temp`` and ``vdd`` edited and cut after the first pass
(the six accesses, without the reset pass), run with ``ngspice -b`` from the tree root. Runs are
in /work/runs/hA/before/CROSSING and /work/runs/hA/after2/CROSSING, made by
``/work/runs/hA/run_first.sh TREE OUT CROSSING PROCESS TEMPERATURE SUPPLY``. The tt run before
the change was the whole deck (``/work/runs/hA/run_timing.sh``).

.. list-table::
   :header-rows: 1

   * - crossing
     - address margin, before
     - address margin, after
     - GCLK to WLEN, before
     - GCLK to WLEN, after
     - access_errors, before and after
   * - ff, -40 C, 1.98 V
     - 148.2 ps
     - 181.5 ps
     - 0.575 ns
     - 0.608 ns
     - 0, 0
   * - ff, 125 C, 1.98 V
     - 168.8 ps
     - 206.7 ps
     - 0.619 ns
     - 0.657 ns
     - 0, 0
   * - tt, 27 C, 1.8 V
     - 198.4 ps
     - 243.7 ps
     - 0.787 ns
     - 0.832 ns
     - 0, 0
   * - ss, -40 C, 1.62 V
     - 280.3 ps
     - 345.6 ps
     - 1.275 ns
     - 1.340 ns
     - 0, 0
   * - ss, -40 C, 1.4 V
     - 462.8 ps
     - 564.5 ps
     - 2.217 ns
     - 2.318 ns
     - 0, 0

The pair adds 102 ps to WLEN and to both read accesses (GCLK to SAE) at ss, -40 C, 1.4 V and
65 ps at ss, -40 C, 1.62 V, and 33 ps at ff, -40 C, 1.98 V. Read access at ss, -40 C was last
measured several nanoseconds inside its limits in both modes (batstore architecture, Measured at
the second landing), so the cost is small. The 150 ps target is the design's own and no row of
the specification depends on it. The change reaches the macro, slice and cell_current benches
through ``cells/timing.sp``, and none of them has been rerun with it, nor has the timing bench's
reset pass or its runs at the other crossings (ff, 125 C, 1.62 V and 1.4 V and ss, 125 C, 1.4 V).

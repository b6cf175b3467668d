WEP ahead of the written cell's sections
========================================

To shorten the fast-mode write on the drawn bitline, the replica section copies' set stacks in
the timing block were made half as wide again (n-section 0.84 to 1.26 um, p-section 1.68 to
2.52 um), and the WEP driver's last two stages twice as wide. At tt the n-section copy then
crossed mid-supply about 0.2 ns before the written cell's own QN, and WEP rose about 0.5 ns after
it (/work/runs/cur_tt). Both strike benches then refused one case (seu_fast at sf, -40 C,
1.62 V, /work/runs/v_seuf_sf, and seu_lv at ss, -40 C, 1.4 V, /work/runs/v_seul_ss, extracted
column 0). Row 3 had been written with a zero and its Q struck 0.1 ns after that write. One
period later its QP, the high node of the p-section, stood at 1.402 V against 1.125 V on QPB at
sf (1.212 V against 0.959 V at ss, 1.4 V), less than the 0.3 V split that the landing check asks
of a struck section node. With WEP earlier the core flipped while the set stacks were still
charging QP, and at -40 C the section latch cannot finish the job
(doc/failures/p_section_split_at_sf.rst).

With the section stacks back at their width and the doubled WEP driver kept, both benches
refused the same case again (QP 1.411 V against 1.125 V at sf, /work/runs/v2_seuf_sf). Four
copies of the tree, each with one change of that landing taken back, then ran seu_fast at sf:
only the copy with the WEP driver at its former width (16 um and 8 um, 6 um and 3 um ahead of
it) accepted every case (/work/runs/varA_seuf); the write capacitor at 40 um and the write hold
at 0.42 um did not (QP 1.417 V and 1.407 V).

Fix: the WEP driver and the section copies are at their former widths. The failing runs missed
the check's 0.3 V by 7 to 23 mV, so this case has little margin, and a change that moves WEP
earlier must be run through both strike benches at sf and ss.

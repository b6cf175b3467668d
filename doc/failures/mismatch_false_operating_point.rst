False operating point of mismatch samples on the drawn column
=============================================================

In the CI run of commit cdfdf85, 8 of the 40 mismatch_lv samples (3, 16, 17, 20, 26, 28, 34 and
36) gave no figure: the post found no CK0 in the first write. Their operating points had failed
dynamic gmin stepping and ended from true gmin stepping with CLK at 0.66 V and every CK at
0.95 V, the false solution that doc/failures/extracted_operating_point.rst describes for the
macro with every column extracted.

Fix: the mismatch body gets ``rshunt=1e15`` as that note proposes. Samples 1 to 3 then found
their operating points by dynamic gmin stepping, and sample 3 gave margin_mv 1311 to 1335 mV
over the three and write_ratio 0.399 to 0.454 (``signoff sim signoff/batstore.toml mismatch_lv
--corner ss --samples 3 -j 3``, /work/runs/rsh_mm, extracted column 0). The other seven samples
and the whole CI were not run again.

batstore strikes, low-voltage mode at 10 MHz: 0.7 pC on Q2, QB2, QPB and QN in both states
.param T = 100n
.param mode_level = {vdd}
.param max_step = 2n
* Trigger corners every 25 ps across this span around each expected strike start. The span
* covers how far a strike cycle's CK can stray from the first access that the schedule measures.
.param comb_span = 4n
.param comb_step = 25p
.include $ROOT/benches/seu_full_stim.sp
.include $ROOT/benches/seu_body.sp
.end

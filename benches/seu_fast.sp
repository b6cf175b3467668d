batstore strikes, fast mode at 50 MHz: 0.7 pC on Q, QB, QP and QNB in both states, CK, CKB and a read under a strike
.param T = 20n
.param mode_level = 0
.param max_step = 1n
* Trigger corners every 50 ps across this span around each expected strike start. The span
* covers how far a struck cycle's CK can stray from the latest earlier access of its row.
.param comb_span = 1n
.param comb_step = 50p
.include $ROOT/benches/seu_stim.sp
.include $ROOT/benches/seu_body.sp

* Device bypass stayed off the strike decks while KLU iterated on the strike meters, where it
* moved core recovery by 4 to 6%. With the meters given their diagonal it took a third off the
* run at ss and moved core_recovery_ns by less than a picosecond.
.option bypass=1
.end

batstore strikes, fast mode at 50 MHz: 0.7 pC on Q, QB, QP and QNB in both states, CK, CKB and a read under a strike
.param T = 20n
.param mode_level = 0
.param max_step = 1n
.include $ROOT/benches/seu_stim.sp
.include $ROOT/benches/seu_body.sp
.end

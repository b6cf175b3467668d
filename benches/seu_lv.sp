batstore strikes, low-voltage mode at 10 MHz: 0.7 pC on Q, QB, QP and QNB in both states, CK, CKB and a read under a strike
.param T = 100n
.param mode_level = {vdd}
.param max_step = 2n
.include $ROOT/benches/seu_stim.sp
.include $ROOT/benches/seu_body.sp
.end

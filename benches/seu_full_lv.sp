batstore strikes, low-voltage mode at 10 MHz: 0.7 pC on Q2, QB2, QPB and QN in both states
.param T = 100n
.param mode_level = {vdd}
.param max_step = 2n
.param comb_span = 4n
.param comb_step = 25p
.include $ROOT/benches/seu_full_stim.sp
.include $ROOT/benches/seu_body.sp
.end

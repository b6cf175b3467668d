batstore strikes, low-voltage mode at 10 MHz: 0.7 pC on Q, QB, QP and QNB in both states, CK, CKB and a read under a strike
.param T = 100n
.param mode_level = {vdd}
.param max_step = 2n
* Trigger corners every 50 ps across this span around each expected strike start. The span
* covers how far a struck cycle's CK can stray from the latest earlier access of its row.
.param comb_span = 2n
.param comb_step = 50p
.include $ROOT/benches/seu_stim.sp
.include $ROOT/benches/seu_body.sp

* Device bypass, as on seu_fast. The core recovery that it moves is read through the
* trapezoidal rule's ringing on the struck node, which moves it as much without bypass.
.option bypass=1
.end

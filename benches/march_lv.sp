batstore macro, low-voltage mode at 10 MHz: march over all 16 words
.param T = 100n
.param mode_level = {vdd}
* longest time step; the idle part of each cycle needs no finer one
.param max_step = 1n
.include $ROOT/benches/march_body.sp
.end

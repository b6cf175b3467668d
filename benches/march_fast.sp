batstore macro, fast mode at 50 MHz: march over all 16 words
.param T = 20n
.param mode_level = 0
* longest time step; the idle part of each cycle needs no finer one
.param max_step = 200p
.include $ROOT/benches/march_body.sp
.end

batstore macro, fast mode at 50 MHz: writes and reads words 0 and 15, reset inside a write
.param T = 20n
.param mode_level = 0
* Longest time step, for the idle part of each cycle. At tt, 1n against 200p moved access_ns
* by 0.08% and idd_ma by 0.07% and took 17% off the analysis.
.param max_step = 1n
.include $ROOT/benches/macro_body.sp
.end

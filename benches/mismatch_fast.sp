batstore slice, fast mode, 20 ns cycles: column 0 split at SAE, probe amplifier offsets and write flips
.param T = 20n
.param mode_level = 0
.include $ROOT/benches/mismatch_body.sp
.end

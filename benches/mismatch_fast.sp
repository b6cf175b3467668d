batstore slice, fast mode, 20 ns cycles: column 0 split at SAE, own amplifier offsets and write flips
.param T = 20n
.param mode_level = 0
.include $ROOT/benches/mismatch_body.sp
.include $ROOT/benches/mismatch_offset.sp
.end

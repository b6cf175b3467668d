batstore slice, low-voltage mode, 30 ns cycles: column 0 split at SAE, own amplifier offsets and write flips
.param T = 30n
.param mode_level = {vdd}
.include $ROOT/benches/mismatch_body.sp
.include $ROOT/benches/mismatch_offset.sp
.end

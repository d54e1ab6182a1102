* sar8 sine bench at 24 MS/s
.param fs=24meg
.include $ROOT/benches/sine_body.inc
.end

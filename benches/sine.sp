* sar8 sine bench at 16 MS/s
.param fs=16meg
.include $ROOT/benches/sine_body.inc
.end

* no models: the stand-in cells need none
.temp 25
.param vdd=1.8

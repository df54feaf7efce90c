* stand-in header: search conditions, no kit models
.temp 27
.param vdd=3.3
.param hs=0

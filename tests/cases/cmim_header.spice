* Stand-in for the signoff header: no models, tt temperature
.temp 27
.param vdd=3.3

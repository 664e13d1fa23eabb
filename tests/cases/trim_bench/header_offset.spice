* fixture corner
.temp 27
.param vdd=1.8
.param fixture_error=0.1 fixture_step=-0.1 fixture_offset=0.09

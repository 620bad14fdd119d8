* Stand-in sign-off header for the run tests
.param vdd=1.2
.temp 27

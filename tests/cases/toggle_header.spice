* made-up corner header for the toggle tests
.param vdd=1.2

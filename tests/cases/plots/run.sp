.param vdd=5.0
.param vddd=1.8
* the header again, as signoff writes it
.param vdd=5.0
.param vddd=1.8

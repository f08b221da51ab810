.param vdd=1.2
.param iload=100u
.param ramp=10u
.param tstop={ramp+23u}
.tran 40n {tstop}
.param vdd=1.2
.param ramp=100u
.param iload=100u
.end

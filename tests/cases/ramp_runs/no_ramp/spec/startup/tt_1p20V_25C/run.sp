.param vdd=1.2
.param iload=100u
.tran 40n 33u
.end

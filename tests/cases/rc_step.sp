RC step for the wrdata and power tests
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.tran 0.05n 6n 0 0.05n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc_step.txt v(in) v(out) i(vin)
.endc
.end

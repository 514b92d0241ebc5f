RC step with measurements for the log tests
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.tran 0.05n 6n 0 0.05n
.meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran vavg avg v(out) from=2n to=6n
.meas tran vmax max v(out)
.meas tran vat find v(out) at=2n
.control
run
let tau = 1e-9
echo "rc_tau_ns = 1.0"
print tau
.endc
.end

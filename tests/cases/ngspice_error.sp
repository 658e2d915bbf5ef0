* A measurement that cannot be made
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
tran 10p 2n
meas tran d1 trig v(a) val=2 rise=1 targ v(a) val=0.5 rise=1
echo "point 0 0 1"
.endc
.end

* dividers, figures by print, echo and .meas
vin in 0 pulse(0 2 1n 1n 1n 20n 50n)
r1 in mid 1k
r2 mid 0 3k
c1 mid 0 1p
vdc top 0 2
r3 top tap 1k
r4 tap 0 3k
.tran 10p 30n
.meas tran vmid_max max v(mid)
.meas tran delay trig v(in) val=1 rise=1 targ v(mid) val=0.75 rise=1
.control
run
meas tran vmid_avg avg v(mid) from=10n to=20n
op
let vtap = v(tap)
print vtap
echo "ratio = 0.75"
quit
.endc
.end

* a figure named like a node of the transient's initial solution
vin in 0 pulse(0 1 1n 1n 1n 20n 50n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
meas tran out max v(out)
quit
.endc
.end

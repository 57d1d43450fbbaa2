* a measurement that never triggers
vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 in 0 1k
.tran 0.1n 20n
.meas tran vmax max v(in)
.meas tran t_cross when v(in)=2 rise=1
.control
run
.endc
.end

* a figure that is infinite
vd d 0 1.0
r1 d 0 1k
.control
op
let big = exp(1000)
print big
.endc
.end

* a figure that is not a number
vd d 0 1.0
r1 d 0 1k
.control
op
let vd_ok = v(d)
print vd_ok
let big = exp(1000)
let spread = big - big
print spread
.endc
.end

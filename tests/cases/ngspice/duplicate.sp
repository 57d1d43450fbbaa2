* a figure printed twice with different values
vd d 0 1.0
r1 d 0 1k
.control
op
let vout = v(d)
print vout
let vout = v(d) / 2
print vout
.endc
.end

* a subcircuit the kit does not have
vd d 0 1.0
r1 d 0 1k
xm1 d d 0 0 nokit_nmos w=10u l=1u
.control
op
let vout = v(d)
print vout
.endc
.end

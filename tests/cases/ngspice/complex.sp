* a figure with a complex value
vd d 0 1.0
r1 d 0 1k
.control
op
let root = sqrt(-1)
print root
.endc
.end

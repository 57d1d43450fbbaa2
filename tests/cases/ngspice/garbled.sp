* a figure line with a unit after the value
vd d 0 1.0
r1 d 0 1k
.control
op
echo "gm_us = 5e-5 uS"
.endc
.end

* one rppd segment, both ends driven, the substrate held: its body's capacitance
{% for line in libraries %}{{ line }}
{% endfor %}.temp 27
VA a 0 1.9 ac 1
VB b 0 0
XR a a b rppd w={{ w_um }}u l={{ l_um }}u b=0 postsim={{ postsim }}
.control
ac lin 1 1meg 1meg
let body_ff = imag(i(vb)) / (2 * pi * 1meg) * 1e15
print body_ff
quit
.endc
.end

* one rppd segment carrying a dc current: its output noise against the hand sizing's flicker
* and white noise
{% for line in libraries %}{{ line }}
{% endfor %}.temp 27
I1 0 a dc {{ current_a }} ac 1
XR a 0 0 rppd w={{ w_um }}u l={{ l_um }}u b=0
.control
op
let r_ohm = v(a) / {{ current_a }}
print r_ohm
noise v(a) I1 dec 1 {{ low_hz }} {{ high_hz }}
setplot noise1
let s = onoise_spectrum * onoise_spectrum
let noise_low_v2_hz = s[0]
let noise_high_v2_hz = s[length(s) - 1]
print noise_low_v2_hz noise_high_v2_hz
quit
.endc
.end

* resistor divider, {{ vin }} V over {{ r_top }} and {{ r_bottom }} ohm
vin top 0 {{ vin }}
r_top top out {{ r_top }}
r_bottom out 0 {{ r_bottom }}
.control
op
let vout = v(out)
print vout
echo "iin = $&i(vin)"
quit
.endc
.end

* the middle node m of two capacitors, floating but for the 1 TOhm of rshunt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
vdd vdd 0 3.3
rl vdd d 10k
rd d 0 10k
.option rshunt=1e12
xc1 d m cap_cmim w=5.15u l=5.15u
xc2 m 0 cap_cmim w=5.15u l=5.15u
.control
op
let vd = v(d)
print vd
quit
.endc
.end

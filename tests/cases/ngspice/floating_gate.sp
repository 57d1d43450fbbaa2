* a MOS gate g reached only through a capacitor
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
vdd vdd 0 3.3
vin in 0 1.2
rl vdd d 10k
xc1 in g cap_cmim w=5.15u l=5.15u
xm1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
op
let vd = v(d)
print vd
quit
.endc
.end

* two capacitors in series leave their middle node m floating
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
vdd vdd 0 3.3
rl vdd d 10k
rd d 0 10k
xc1 d m cap_cmim w=5.15u l=5.15u
xc2 m 0 cap_cmim w=5.15u l=5.15u
.control
op
let vd = v(d)
print vd
quit
.endc
.end

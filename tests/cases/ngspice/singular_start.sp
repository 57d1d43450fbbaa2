* a gate net that is singular at the first guess, until gmin stepping holds it
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
vdd vdd 0 3.3
vin in 0 1.2
vbc vbc 0 1.0
ip vdd s 2u
xa x in s vdd sg13_hv_pmos w=3.28u l=1u ng=1
xc x vbc y 0 sg13_hv_nmos w=1.44u l=2u ng=1
ry y 0 100k
xm1 s x 0 0 sg13_hv_nmos w=1.56u l=4u ng=1
xr1 x w 0 rppd w=1u l=76.9u b=0
xr2 w z 0 rppd w=1u l=76.9u b=0
xc1 z 0 cap_cmim w=5.15u l=5.15u
.control
dc vin 1.19 1.21 0.01
let vx = v(x)[1]
print vx
quit
.endc
.end

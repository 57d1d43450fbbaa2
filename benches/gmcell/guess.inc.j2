* A guess at the reference and bias nodes for the operating point. Without it, gmin and source
* stepping have failed to find any solution of the whole cell at tt_lo.
.nodeset v(xdut.ng)=0.57 v(xdut.g5)=0.66 v(xdut.pd)={vdd-0.9} v(xdut.cd)={vdd-0.9} v(xdut.vbp)={vdd-1.0} v(xdut.sc)=1.9

* The gm cell's CMFB before the start-up repair: a pMOS pair in a well at its tail, which MC5
* feeds from VDD with M5's bias, and an nMOS mirror; no pull-ups at the outputs. The tests put
* these lines in place of the cell's MC devices on a copy of cells/gmcell.spice.
XMC1_0 CA CMS CT CT sg13_hv_pmos w=4u l=2u ng=1
XMC2_0 VCMFB VCM CT CT sg13_hv_pmos w=4u l=2u ng=1
XMC3_0 CA CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMC4_0 VCMFB CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMC5_0 CT VBP VDD VDD sg13_hv_pmos w=0.9u l=3u ng=1

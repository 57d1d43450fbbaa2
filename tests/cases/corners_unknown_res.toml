# corner table with a resistor corner that is neither wcs nor bcs

[[corner]]
name = "ss_lo"
process = "ss"
vdd = 2.97
temp = 27
res = "worst"
cap = "wcs"

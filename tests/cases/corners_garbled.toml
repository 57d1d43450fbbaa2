# corner table with a broken entry

[[corner]]
name = "tt_lo"
process = "tt
vdd = 2.97
temp = 27

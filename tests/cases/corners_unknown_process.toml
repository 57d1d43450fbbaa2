# corner table with a process the kit has no section for

[[corner]]
name = "tt_lo"
process = "tt"
vdd = 2.97
temp = 27

[[corner]]
name = "xx_lo"
process = "xx"
vdd = 2.97
temp = 27

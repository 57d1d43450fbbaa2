include = "signoff/probe.limits.toml"

[library]
cells = ["nw_b1_probe", "nw_b1_bridge"]
layout = "build/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "nw_b1_probe"
ports = "A B VSS"

[[cell]]
name = "nw_b1_bridge"
ports = "A B VSS"

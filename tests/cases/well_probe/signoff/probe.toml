include = "signoff/probe.limits.toml"

[library]
cells = ["well_probe"]
layout = "build/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "well_probe"
ports = "W VSS"
parasitics = "rc"

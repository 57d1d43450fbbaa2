# A deliberate test bug: this script draws gmcore with its groups 3.0 um closer than the floor
# allows, which brings MT's well at SC 1.0 um below the VDD well of the group source.
# Run it from the root of a copy of the project, never of the project itself: it overwrites
# build/gds/gmcore.gds, its well file and cells/gmcore.spice there.
from obelta.layout import build, floor

floor.GROUP_GAP -= 3.0
print(build("gmcore"))

kind = "analog"
kit = "sky130"

[library]
cells = ["nfet_two_fingers", "nfet_three_fingers", "mirror_stack", "nfet_wrong_width"]
layout = "build/test_devices/gds/{cell}.gds"
schematic = "tests/cases/devices/{cell}.spice"

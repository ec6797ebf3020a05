# the one-device cells, for `signoff extract` in the tests; sign-off proper lists them in signoff/bias_tree.toml
kind = "analog"
kit = "sky130"

[library]
cells = [
    "nfet_two_fingers", "nfet_three_fingers", "mirror_stack", "nfet_wrong_width",
    "nfet_tile_three", "pfet_drain_inner", "pfet_interleaved", "nfet_moscap",
    "native_leaker", "native_short", "native_beside_lvt",
    "xhigh_leak", "xhigh_core", "xhigh_bias",
    "trim_narrow", "trim_wide",
    "mim_single", "mim_quad", "mim_small", "mim_on_nfet", "mim_on_pfet",
]
layout = "build/test_devices/gds/{cell}.gds"
schematic = "tests/cases/devices/{cell}.spice"

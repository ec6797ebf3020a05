# three rows of the block's specification, one of each kind
[[spec]]
name = "output_window"
figure = "dc.iout_ua"
min = 0.6
max = 1.6
unit = "uA"

[[spec]]
name = "area"
figure = "bias_tree.area_um2"
max = 20000
unit = "um2"

[[spec]]
name = "supply_sensitivity_10mhz"
figure = "supply.sens_10mhz_pct_per_v"
max = 20
unit = "%/V"
stretch = true
